# Non-overlap margin of the delayed phases

The cross-coupled NOR gates first took their feedback from P1D and P2D. Phase 2 then rose as P1D crossed half supply, when the bottom-plate gate driven by P1D was still partly on, so a sampling capacitor could see its top and bottom plates connected at once for a fraction of a nanosecond.

Fix: each NOR gate takes its feedback from an inverter driven by the complement (P1DB, P2DB), so both devices of the bottom-plate gate are off before the other phase starts. The gap from P1 falling to P2 rising is now 2.1 ns at ff_hot and 3.1 ns at ss_hot.
