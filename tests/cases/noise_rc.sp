vin src 0 dc 0 ac 0
r1 src top 1k
c1 top 0 1p
eacross across 0 top 0 1
racross across 0 1g noisy=0
