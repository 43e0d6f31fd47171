# Comparisons in ngspice control scripts

The first run of the convert bench printed no mean, although the modulator converted. In ngspice's control language `<` and `>` redirect input and output, so `let bias_ok = ... < 0.05` never made the vector.

Fix: the benches compare with `lt`, `gt` and `le`. A bench that still fails this way prints no figure, and its row fails rather than passing silently.
