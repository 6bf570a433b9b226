* two receiver transconductors on their own supply; the first one's tail current is measured

.include load.spice

vddl vddl 0 {vdd}
vcm cm 0 {vdd - 0.25}
rcm cm vcm 10k
xload1 vddl 0 vtail vcasc vcm tail1_source receiver_load
vtail tail1_source 0 0
xload2 vddl 0 vtail vcasc vcm 0 receiver_load
