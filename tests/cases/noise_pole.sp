* The open-circuit noise of 10k, buffered, through 1k noiseless and 1 pF
vin src 0 dc 0 ac 0
rin src 0 1k noisy=0
r1 white 0 10k
ebuffer buffered 0 white 0 1
r2 buffered out 1k noisy=0
c2 out 0 1p
eacross across 0 out 0 1
racross across 0 1g noisy=0
