loop stability of the buffer follower and the store loop
* gmin = 1e-15 comes from the configuration's spice options, to keep junction leakage real

.include ../ip/reference.spice
.include ../ip/bias_mirror.spice
.include ../ip/gating.spice
.include ../ip/hold.spice
.include ../ip/buffer.spice
.include load.spice
.include trim_drivers.spice
.include trim_search.spice

* the replica diode-connected through a wire holds each follower's input at the stored voltage
.subckt replica_diode VSS GATE VCASC_IN
xsegment1 tail_drain GATE n1 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=1.22 as=0 pd=8.98 ps=0
xsegment2 n1 GATE n2 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xsegment3 n2 GATE n3 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xsegment4 n3 GATE n4 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xsegment5 n4 GATE n5 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xsegment6 n5 GATE n6 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xsegment7 n6 GATE n7 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xsegment8 n7 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=1.22 pd=0 ps=8.98
xcascode GATE VCASC_IN tail_drain VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
.ends replica_diode

vdd VDD 0 {vsup}
xtrim VDD trim0 trim1 trim2 trim3 test trim_drivers
vss VSS 0 0
vcm cm_source 0 {vdd - 0.25}
rcm cm_source VCM 10k

* logic levels from kit inverters
xhigh VSS VSS VSS VDD VDD high sky130_fd_sc_hd__inv_2
xlow VDD VSS VSS VDD VDD low sky130_fd_sc_hd__inv_2

* store loop, broken between the held node and the buffer input
* each probe is a 0 V source from the driving side to the driven side, with the current injected on the driven side
xstore_reference VDD VSS high trim0 trim1 trim2 trim3 store_vbp reference
xstore_mirror VDD VSS high test store_vbp store_vrep store_vcasc_in store_vbn_in store_itest bias_mirror
vtester store_itest_bias 0 0.9
rstore_itest store_itest store_itest_bias 1k
xstore_hold VDD VSS high store_vrep store_vbuf store_vhold store_vcasc_in store_vcasc store_vbn_in store_vbn hold
vprobe_store store_vhold store_vhold_buffer dc 0 ac 1
iprobe_store 0 store_vhold_buffer dc 0 ac 0
xstore_buffer VDD VSS high store_vhold_buffer store_vbuf store_vbn store_vbuf buffer
xstore_gating VDD VSS low store_vbuf store_vtail gating
xstore_load1 VDD VSS store_vtail store_vcasc VCM VSS receiver_load
xstore_load2 VDD VSS store_vtail store_vcasc VCM VSS receiver_load
cstore_vbp store_vbp VSS 20f
cstore_vrep store_vrep VSS 20f
cstore_vcasc_in store_vcasc_in VSS 20f
cstore_vbn_in store_vbn_in VSS 20f
cstore_vhold store_vhold VSS 20f
cstore_vbn store_vbn VSS 20f
cstore_vbuf store_vbuf VSS 20f
cstore_vtail store_vtail VSS 50f
cstore_vcasc store_vcasc VSS 50f

* follower at the rated load, EN high, broken at its feedback gate
xrated_reference VDD VSS high trim0 trim1 trim2 trim3 rated_vbp reference
xrated_mirror VDD VSS high low rated_vbp rated_vrep rated_vcasc_in rated_vbn_in rated_itest bias_mirror
vrated_itest rated_itest_bias 0 0.9
rrated_itest rated_itest rated_itest_bias 1k
xrated_input VSS rated_vrep rated_vcasc_in replica_diode
xrated_buffer VDD VSS high rated_vrep rated_minus rated_vbn_in rated_vbuf buffer
vprobe_rated rated_vbuf rated_minus dc 0 ac 1
iprobe_rated 0 rated_minus dc 0 ac 0
xrated_gating VDD VSS high rated_vbuf rated_vtail gating
xrated_load1 VDD VSS rated_vtail rated_vcasc_in VCM VSS receiver_load
xrated_load2 VDD VSS rated_vtail rated_vcasc_in VCM VSS receiver_load
crated_vbuf rated_vbuf VSS 20f
crated_vtail rated_vtail VSS 50f

* follower at the light load, EN low
xlight_reference VDD VSS high trim0 trim1 trim2 trim3 light_vbp reference
xlight_mirror VDD VSS high low light_vbp light_vrep light_vcasc_in light_vbn_in light_itest bias_mirror
vlight_itest light_itest_bias 0 0.9
rlight_itest light_itest light_itest_bias 1k
xlight_input VSS light_vrep light_vcasc_in replica_diode
xlight_buffer VDD VSS high light_vrep light_minus light_vbn_in light_vbuf buffer
vprobe_light light_vbuf light_minus dc 0 ac 1
iprobe_light 0 light_minus dc 0 ac 0
xlight_gating VDD VSS low light_vbuf light_vtail gating
xlight_load1 VDD VSS light_vtail light_vcasc_in VCM VSS receiver_load
xlight_load2 VDD VSS light_vtail light_vcasc_in VCM VSS receiver_load
clight_vbuf light_vbuf VSS 20f
clight_vtail light_vtail VSS 50f

.control
save v(store_vhold) v(store_vrep) v(store_vbuf) v(store_vcasc) v(store_vbn) v(store_vhold_buffer) i(vprobe_store) v(rated_vbuf) v(rated_minus) i(vprobe_rated) v(light_vbuf) v(light_minus) i(vprobe_light) v(xstore_buffer.mirror) v(xstore_buffer.inner) v(xstore_buffer.common) v(xstore_buffer.source) v(xstore_hold.tail_drain) v(xstore_hold.replica_gate)

* voltage injection
ac dec 40 1k 10g
let store_tv = -v(store_vhold)/v(store_vhold_buffer)
let rated_tv = -v(rated_vbuf)/v(rated_minus)
let light_tv = -v(light_vbuf)/v(light_minus)
set voltage_plot = $curplot

* current injection
alter vprobe_store acmag = 0
alter vprobe_rated acmag = 0
alter vprobe_light acmag = 0
alter iprobe_store acmag = 1
alter iprobe_rated acmag = 1
alter iprobe_light acmag = 1
ac dec 40 1k 10g
let store_ti = -i(vprobe_store)/(1 + i(vprobe_store))
let rated_ti = -i(vprobe_rated)/(1 + i(vprobe_rated))
let light_ti = -i(vprobe_light)/(1 + i(vprobe_light))

* loop gain by Tian's combination of the two injections
let store_t = ({$voltage_plot}.store_tv*store_ti - 1)/({$voltage_plot}.store_tv + store_ti + 2)
let rated_t = ({$voltage_plot}.rated_tv*rated_ti - 1)/({$voltage_plot}.rated_tv + rated_ti + 2)
let light_t = ({$voltage_plot}.light_tv*light_ti - 1)/({$voltage_plot}.light_tv + light_ti + 2)
let store_db = db(store_t)
let rated_db = db(rated_t)
let light_db = db(light_t)
let store_phase = 180/pi*cph(store_t)
let rated_phase = 180/pi*cph(rated_t)
let light_phase = 180/pi*cph(light_t)
meas ac store_dc_gain_db find store_db at=1k
meas ac rated_dc_gain_db find rated_db at=1k
meas ac light_dc_gain_db find light_db at=1k
meas ac ugf_store_hz when store_db=0 fall=1
meas ac ugf_follower_rated_hz when rated_db=0 fall=1
meas ac ugf_follower_light_hz when light_db=0 fall=1
meas ac store_phase_at find store_phase at=ugf_store_hz
meas ac rated_phase_at find rated_phase at=ugf_follower_rated_hz
meas ac light_phase_at find light_phase at=ugf_follower_light_hz
let pm_store_deg = 180 + store_phase_at
let pm_follower_rated_deg = 180 + rated_phase_at
let pm_follower_light_deg = 180 + light_phase_at
echo "pm_store_deg = $&pm_store_deg"
echo "pm_follower_rated_deg = $&pm_follower_rated_deg"
echo "pm_follower_light_deg = $&pm_follower_light_deg"
echo "phase_margin_deg = $&pm_follower_rated_deg"
echo "phase_margin_deg = $&pm_follower_light_deg"
echo "phase_margin_deg = $&pm_store_deg"

* operating points in the store
* the drawn hold cell and buffer are extracted, which renumbers their devices, so they are read by their nets
op
echo "operating point in the store: device, id (uA), vgs, vds, vdsat (V)"
foreach device xstore_mirror.xreplica_mirror.msky130_fd_pr__pfet_01v8_lvt xstore_mirror.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt xstore_mirror.xline_feed.msky130_fd_pr__pfet_01v8_lvt xstore_mirror.xline_cascode.msky130_fd_pr__nfet_01v8_lvt xstore_mirror.xline_tail1.msky130_fd_pr__nfet_01v8 xstore_mirror.xbias_feed.msky130_fd_pr__pfet_01v8_lvt xstore_mirror.xbias_diode.msky130_fd_pr__nfet_01v8
  let op_id = 1e6*@m.{$device}[id]
  let op_vgs = @m.{$device}[vgs]
  let op_vds = @m.{$device}[vds]
  let op_vdsat = @m.{$device}[vdsat]
  echo "$device $&op_id $&op_vgs $&op_vds $&op_vdsat"
end
let op_vhold = v(store_vhold)
let op_vrep = v(store_vrep)
let op_vbuf = v(store_vbuf)
let op_vcasc = v(store_vcasc)
let op_vbn = v(store_vbn)
echo "held nodes in the store: vhold $&op_vhold, vrep $&op_vrep, vbuf $&op_vbuf, vcasc $&op_vcasc, vbn $&op_vbn"
let op_mirror = v(xstore_buffer.mirror)
let op_inner = v(xstore_buffer.inner)
let op_common = v(xstore_buffer.common)
let op_source = v(xstore_buffer.source)
let op_tail_drain = v(xstore_hold.tail_drain)
let op_replica_gate = v(xstore_hold.replica_gate)
echo "buffer nodes in the store: mirror $&op_mirror, inner $&op_inner, common $&op_common, source $&op_source"
echo "replica nodes in the store: tail_drain $&op_tail_drain, replica_gate $&op_replica_gate"
.endc

.end
