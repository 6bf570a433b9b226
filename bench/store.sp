store testbench: one wake window, the store, and the first EN after it
* gmin = 1e-15 comes from the configuration's spice options
* MREP's current is read as the mirror's replica branch, which it carries in the store
* the first store runs from every held node at 0 V and at VDD, then a refresh starts from the values that the first one held

.include core.spice
.include trim_search.spice

.param held_start=0 held_tail=0 held_cascode=0 held_bias=0 first=1
vdd vdd 0 {vsup}

* count 123 starts at 200 ns, one period is 500 ns; the first store after reset starts a period early
ven_bias en_bias_n 0 pwl(0 {vsup} 200n {vsup} 201n 0 2950n 0 2951n {vsup})
vstore store_n 0 pwl(0 {vsup} {1450n - first*500n} {vsup} {1451n - first*500n} 0 2950n 0 2951n {vsup})
vstr str_n 0 pwl(0 {vsup} {1700n - first*500n} {vsup} {1701n - first*500n} 0 2700n 0 2701n {vsup})
ven en_n 0 pulse({vsup} 0 300n 1n 1n 24n 500n)

.ic v(xcore.vhold)={held_start*vdd + held_tail}
.ic v(vcasc)={held_start*vdd + held_cascode}
.ic v(xcore.vbn)={held_start*vdd + held_bias}

.control
set wr_singlescale
set wr_vecnames
* pass 2 is the refresh
foreach start 0 1 2
  * only the first store runs on to the values that start the refresh
  set stop = 2.9u
  if $start eq 0
    set stop = 3.5u
  end
  if $start eq 2
    alterparam first = 0
    alterparam held_start = 0
    alterparam held_tail = $tail_held
    alterparam held_cascode = $cascode_held
    alterparam held_bias = $bias_held
  else
    alterparam held_start = $start
  end
  reset
  save v(en) v(str) i(vtail) @m.xcore.xbias_mirror.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[id] v(xcore.xhold.tail_drain) v(xload1.drain) v(xcore.xhold.sample_bar) v(xcore.xhold.replica_gate) v(xcore.vhold) v(vcasc) v(xcore.vbn)
  tran 1n $stop 0 2n
  let en = v(en)
  let str = v(str)
  let i_tail = i(vtail)
  let i_mrep = @m.xcore.xbias_mirror.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
  let mrep_drain = v(xcore.xhold.tail_drain)
  let tail_drain = v(xload1.drain)
  let switch_gate = v(xcore.xhold.sample_bar)
  let mrep_gate = v(xcore.xhold.replica_gate)
  let vhold = v(xcore.vhold)
  set name = store_from_$start
  if $start eq 2
    set name = store_refresh
  end
  wrdata $name en str i_tail i_mrep mrep_drain tail_drain switch_gate mrep_gate vhold

  * the held values 700 ns into hold start the refresh
  if $start eq 0
    meas tran tail_value find v(xcore.vhold) at=3.4u
    meas tran cascode_value find v(vcasc) at=3.4u
    meas tran bias_value find v(xcore.vbn) at=3.4u
    set tail_held = "$&tail_value"
    set cascode_held = "$&cascode_value"
    set bias_held = "$&bias_value"
  end
end
.endc
.end
