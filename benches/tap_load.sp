* Standard tap load: the emitter-follower input pair that every block on a ring tap presents
.subckt tap_load in_p in_n vbn vcc vss
XQ1 vcc in_p out_p vss npn13G2 Nx=1
XQ2 vcc in_n out_n vss npn13G2 Nx=1
XQ3 out_p vbn emitter_p vss npn13G2 Nx=3
XQ4 out_n vbn emitter_n vss npn13G2 Nx=3
XR1 emitter_p vss vss rppd w=1e-6 l=9.3e-6 m=3 b=0
XR2 emitter_n vss vss rppd w=1e-6 l=9.3e-6 m=3 b=0
.ends
