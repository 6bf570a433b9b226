.subckt buffer VDD VSS BUF_EN VHOLD VFEEDBACK VBN VBUF

* input pair
xinput_plus inner VHOLD common VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/ID 19 at L 0.35, standard threshold to leave the cascode room
xinput_minus VBUF VFEEDBACK common VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xinput_plus

* diode-side cascode
* only the diode side is cascoded, because the output side's drain sits on VBUF and does not follow VDD.
* the gate sits on VHOLD. On VFEEDBACK it put a second path into the follower's loop and left 40 degrees
* of phase margin at the light load. Its overlap to the mirror node still carries about 4 mV per volt of
* supply onto the held node, which sets the cascode's width.
xcascode mirror VHOLD inner VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ gm/ID 22, wide lvt for the input's drain headroom

* mirror load
xmirror_diode mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ gm/ID 5.5 at L 1, small gate for a fast mirror node
xmirror_output VBUF mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xmirror_diode

* tail and enable
xtail common VBN source VSS sky130_fd_pr__nfet_01v8 w=27 l=1 nf=2 ad=3.92 as=7.83 pd=27.58 ps=55.16 $ 13.5 bias diodes, 67 uA at 0 C and 84 uA at 70 C
xenable source BUF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=2 ad=3.92 as=7.83 pd=27.58 ps=55.16 $ as the tail, a few mV of drop

* idle current
* a fraction of a microamp keeps VBUF on VHOLD between EN pulses, so the next wake-up starts without a reversed step.
xidle common VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, about 0.4 uA, which still closes the loop at ff, 70 C

.ends buffer
