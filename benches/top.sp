* Komva LNA whole circuit from a 1 us supply ramp, high-range gain from a transient
.include ../cells/lna.spice

.param vdd=1.2

* step control: the truncation tolerance sets the points in each period of the
* tone, and the step ceiling lets the start-up before it run in long steps
.param trtol=0.3 tmax=1n
.csparam trtol={trtol}
.csparam tmax={tmax}

* supply ramp, the pin buffers on the same supply
vsupply vdd 0 pwl(0 0 1u {vdd})

* high range, powered up
vmodein modein 0 0
vpdin pdin 0 0
xbufmode mode modein vdd 0 sg13g2_buf_1
xbufpd pd pdin vdd 0 sg13g2_buf_1

* -40 dBm available from 50 ohm, started 40 ns before the window
vsource source 0 dc 0 sin(0 6.3246m 2.44g 3.01u)
rsource source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out mode pd vdd 0 lna

.control
option trtol=$&trtol
tran 1p 3.15u 0 $&tmax
write top.raw v(rf_out) v(source)
.endc
.end
