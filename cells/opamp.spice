.subckt opamp g_inp g_inn g_tail g_load g_on g_op d_tail d_load d_out out vdd vddo vss vaux

* BIAS
* The tail is mirrored from a resistor-loaded diode, so the shift residue sets
* the first-stage current linearly rather than exponentially.
xm8 d_tail g_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ one tail finger, 0.7 uA
xrb1 d_tail rb1 vss sky130_fd_pr__res_high_po w=0.35 l=70 $ six units, about 420 kOhm
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=70
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=70
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=70
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=70
xrb6 rb5 vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* INPUT STAGE
xm5 tail g_tail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=7 as=7 pd=3.48 ps=13.48 $ five fingers, 3 uA
xm1 d_load g_inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32 $ 40 um2 for offset
xm2 d_out g_inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32 $ 40 um2 for offset
* The load runs dense enough that d_load sits at the level the output stage needs on
* d_out. At 25 um by 1 um it sat 58 mV lower at ff_hot, which the first stage's low gain
* there turned into 1.6 mV of offset and an output 14 mV off centre. The area stays at
* 25 um2, since at 12.5 um2 its flicker took the noise estimate over 50 uVrms.
xm3 d_load g_load vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=2 ad=3.625 as=3.625 pd=1.16 ps=13.66 $ d_load near d_out
xm4 d_out g_load vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=2 ad=3.625 as=3.625 pd=1.16 ps=13.66 $ d_load near d_out

* OUTPUT STAGE
* At 70 C and 0.45 V the lower crest leaves M6 under 2 kT/q of drain voltage. Near an IC
* of 2 it then needed a gate step that the first stage's gain could not hide, so M6 is three
* times as wide behind a lower shift, which puts it near an IC of 0.9.
xm6 out g_on vss vss sky130_fd_pr__nfet_01v8 w=33 l=1 nf=12 ad=9.57 as=9.57 pd=6.96 ps=12.46 $ 13 uA near IC of 0.9
xm7 out g_op vddo vddo sky130_fd_pr__pfet_01v8 w=42 l=1 nf=8 ad=12.18 as=12.18 pd=4.64 ps=15.14 $ 13 uA near IC of 2.6

* COMPENSATION
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF for 2.7 MHz
* The zero resistor is a triode NMOS on vaux, not poly. Its resistance then follows the
* transistors, as the output pole does, and stays put when low passives lift the crossover.
xmz zero vaux d_out vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 23 kOhm at tt, left half-plane zero

.ends opamp
