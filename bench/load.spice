.subckt receiver_load VDDL VSS VTAIL VCASC VCM TAIL_SOURCE

* unit tail, eight segments of one 10 um channel, so its distributed delay shows
xtail1 drain VTAIL n1 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=1.22 as=0 pd=8.98 ps=0
xtail2 n1 VTAIL n2 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail3 n2 VTAIL n3 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail4 n3 VTAIL n4 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail5 n4 VTAIL n5 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail6 n5 VTAIL n6 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail7 n6 VTAIL n7 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail8 n7 VTAIL TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=1.22 pd=0 ps=8.98

* unit cascode
xcascode common VCASC drain VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* input pair at rest on VCM, 5 uA a side
xplus out_minus VCM common VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminus out_plus VCM common VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_minus VDDL out_minus VSS sky130_fd_pr__res_high_po w=0.35 l=20
xload_plus VDDL out_plus VSS sky130_fd_pr__res_high_po w=0.35 l=20

.ends receiver_load
