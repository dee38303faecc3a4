* macro wiring: known answers
.subckt tfs_channel vdd vss ibias vreset vthreshold pd vpark en reset sense spike req_n
C0 xpixel_vint vss 3f
C1 xpixel_vint xpixel_xoutput_second 0.02f
C2 reset xpixel_vint 1e-16
C3 xpixel_vint xpixel_xintegrator_sense_b 0.3f
C4 xpixel_vint vreset 0.5f
C5 xpixel_outp vss 14f
C6 xpixel_outn vss 11f
C7 xpixel_outn vdd 1f
C8 en vss 1f
C9 sense vss 1f
C10 spike vss 1f
C11 req_n vss 1f
.ends
.subckt tfs_integrator vdd vss vreset pd vpark en reset sense spike vint
C0 vint vss 1f
.ends
.subckt tfs_preamp vdd vss inp inn outp outn vcmfb pbias pcas en vwell
C0 inn vss 0.5f
C1 outp outn
+ 2f
.ends
