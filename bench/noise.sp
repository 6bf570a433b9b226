held tail line noise in hold with EN high, and the store loop's noise that each refresh freezes on C_TAIL
* gmin = 1e-15 comes from the configuration's spice options
* the solver stays ngspice's default, because KLU breaks .noise
* ngspice has no periodic noise analysis, so each state is taken as steady: the store with STR high, and hold with EN high
* and the held nodes pinned at the store's voltages through noiseless 1 Gohm resistors (corner near 40 Hz on C_TAIL)

.include ../ip/reference.spice
.include ../ip/bias_mirror.spice
.include ../ip/gating.spice
.include ../ip/hold.spice
.include ../ip/buffer.spice
.include load.spice
.include trim_drivers.spice
.include trim_search.spice

* ac 0 makes the supply the noise analyses' input source, which they require and whose gain is not used
vdd VDD 0 dc {vsup} ac 0
vss VSS 0 0
xtrim VDD trim0 trim1 trim2 trim3 test trim_drivers
vcm cm_source 0 {vdd - 0.25}
rcm cm_source VCM 10k

* logic levels from kit inverters
xhigh VSS VSS VSS VDD VDD high sky130_fd_sc_hd__inv_2
xlow VDD VSS VSS VDD VDD low sky130_fd_sc_hd__inv_2

* store, EN low
xstore_reference VDD VSS high trim0 trim1 trim2 trim3 store_vbp reference
xstore_mirror VDD VSS high test store_vbp store_vrep store_vcasc_in store_vbn_in store_itest bias_mirror
vtester store_itest 0 0.9
xstore_hold VDD VSS high store_vrep store_vbuf store_vhold store_vcasc_in store_vcasc store_vbn_in store_vbn hold
xstore_buffer VDD VSS high store_vhold store_vbuf store_vbn store_vbuf buffer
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

* hold, EN high, reference and mirror asleep
xhold_reference VDD VSS low trim0 trim1 trim2 trim3 hold_vbp reference
xhold_mirror VDD VSS low low hold_vbp hold_vrep hold_vcasc_in hold_vbn_in hold_itest bias_mirror
vhold_itest hold_itest 0 0.9
xhold_hold VDD VSS low hold_vrep hold_vbuf hold_vhold hold_vcasc_in hold_vcasc hold_vbn_in hold_vbn hold
xhold_buffer VDD VSS high hold_vhold hold_vbuf hold_vbn hold_vbuf buffer
xhold_gating VDD VSS high hold_vbuf hold_vtail gating
xhold_load1 VDD VSS hold_vtail hold_vcasc VCM tail_source receiver_load
vtail tail_source 0 0
xhold_load2 VDD VSS hold_vtail hold_vcasc VCM VSS receiver_load
chold_vbp hold_vbp VSS 20f
chold_vrep hold_vrep VSS 20f
chold_vcasc_in hold_vcasc_in VSS 20f
chold_vbn_in hold_vbn_in VSS 20f
chold_vhold hold_vhold VSS 20f
chold_vbn hold_vbn VSS 20f
chold_vbuf hold_vbuf VSS 20f
chold_vtail hold_vtail VSS 50f
chold_vcasc hold_vcasc VSS 50f

* held nodes pinned
vpin_tail pin_tail 0 dc 0 ac 1
rpin_tail hold_vhold pin_tail 1g noisy=0
vpin_cascode pin_cascode 0 0
rpin_cascode hold_vcasc pin_cascode 1g noisy=0
vpin_bias pin_bias 0 0
rpin_bias hold_vbn pin_bias 1g noisy=0

* the first load's tail current as a voltage, 1 V per ampere
htail tail_current 0 vtail 1

.control
* held voltages from the store
op
let held_tail = v(store_vhold)
let held_cascode = v(store_vcasc)
let held_bias = v(store_vbn)
echo "vhold_v = $&held_tail"
echo "vcasc_v = $&held_cascode"
echo "vbn_v = $&held_bias"
alter vpin_tail dc = $&held_tail
alter vpin_cascode dc = $&held_cascode
alter vpin_bias dc = $&held_bias

* first tail's transconductance from VTAIL, at 0.1 Hz where the held node follows its pin
ac lin 1 0.1 0.1
let gm = real(i(vtail)/v(hold_vtail))
set gm = "$&gm"
op
let line = v(hold_vtail)
let tail = i(vtail)
let tail_ua = 1e6*tail
let gm_us = 1e6*$gm
set tail = "$&tail"
echo "vtail_v = $&line"
echo "tail_ua = $&tail_ua"
echo "tail_gm_us = $&gm_us"

* noise of the line and of the first tail's current, 15.6 kHz to 20 MHz
noise v(hold_vtail) vdd dec 20 15.6k 20meg
let line_noise = onoise_total
set line_noise = "$&line_noise"
noise v(tail_current) vdd dec 20 15.6k 20meg
let tail_noise = onoise_total
set tail_noise = "$&tail_noise"

* store loop noise above the refresh rate, frozen on C_TAIL as the switches open
noise v(store_vhold) vdd dec 20 15.6k 1g
let sampled = onoise_total
set sampled = "$&sampled"

let line_uv = 1e6*$line_noise
let line_na = 1e9*$gm*$line_noise
let line_ppm = 1e6*$gm*$line_noise/$tail
let total_na = 1e9*$tail_noise
let sampled_uv = 1e6*$sampled
let sampled_na = 1e9*$gm*$sampled
echo "line_noise_uv = $&line_uv"
echo "tail_noise_line_na = $&line_na"
echo "tail_noise_line_ppm = $&line_ppm"
echo "tail_noise_total_na = $&total_na"
echo "sampled_vhold_uv = $&sampled_uv"
echo "sampled_tail_na = $&sampled_na"
.endc
.end
