* Serializer clock input stage: the load of the output buffer in the benches, not part of the IP
.subckt serializer_input in_p in_n vcc vss
Cwire_p in_p vss 20f
Cwire_n in_n vss 20f
XQ1 out_n in_p tail vss npn13G2 Nx=2
XQ2 out_p in_n tail vss npn13G2 Nx=2
XQ3 tail bias emitter vss npn13G2 Nx=10
XR1 emitter vss vss rppd w=1e-6 l=9.3e-6 m=10 b=0
XQ4 bias bias emitter_reference vss npn13G2 Nx=1
XR4 emitter_reference vss vss rppd w=1e-6 l=9.3e-6 m=1 b=0
Ibias vcc bias 100u
XR2 vcc out_p vss rppd w=1e-6 l=1.0e-6 m=1 b=0
XR3 vcc out_n vss rppd w=1e-6 l=1.0e-6 m=1 b=0
.ends
