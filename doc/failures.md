# Design failures

Each entry names what failed, the run that showed it, its cause and its fix.

## Standard-threshold input pair has no headroom at slow_cold

The plan put the preamplifier's input pair on pfet_01v8, for its lower mismatch. A DC sweep of single devices at ss, -20 C (drain at 0.8 V, source tied to bulk, 3 uA) needed a source-gate voltage of 1.06 V for W=20 L=0.5 and 1.16 V for W=10 L=1. With both gates near the 0.4 V threshold, the common source then sits at about 1.5 V, which leaves about 0.1 V for a cascoded tail on a 1.62 V supply. The tail falls out of saturation and the preamplifier loses its gain. The same sweep gave 0.70 V for pfet_01v8_lvt, so the pair, and the output stage's pair that also sits at 0.4 V, are pfet_01v8_lvt. Its larger mismatch constant (1.96 mV for one W=5 L=4 device against 2.09 mV for a pfet_01v8 of half that area, 40 draws at tt_mm) is paid for with gate area, sized against the spike-time sigma row.
