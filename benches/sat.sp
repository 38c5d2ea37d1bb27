* Komva LNA single-tone compression at 2.44 GHz, both ranges
.include ../cells/lna.spice

.param vdd=1.2 modelevel=0 emf=6.3246m

* The step ceiling keeps 80 points a period at small levels, and trtol adds
* points where the harmonics of a compressed tone need them.
.param trtol=0.3 tmax=5p
.csparam trtol={trtol}
.csparam tmax={tmax}

vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vmodein modein 0 {modelevel*vdd}
vpdin pdin 0 0
xbufmode mode modein vlogic 0 sg13g2_buf_1
xbufpd pd pdin vlogic 0 sg13g2_buf_1

* one tone from 50 ohm, started after 2 ns
vsource source 0 dc 0 sin(0 {emf} 2.44g 2n)
rsource source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out mode pd vdd 0 lna

* EMF for -40, -16, -12, -9, -6, -3 and 0 dBm available (high range), and
* -40, -12, -6, -3, -1, 1 and 3.5 dBm (low range), past 5 dB beyond compression
.control
option trtol=$&trtol
set appendwrite
alterparam modelevel=0
foreach level 6.3246m 100.24m 158.87m 224.40m 316.98m 447.74m 632.46m
  alterparam emf=$level
  reset
  tran 1p 40n 0 $&tmax
  write sat.raw v(rf_out) v(source)
end
alterparam modelevel=1
foreach level 6.3246m 158.87m 316.98m 447.74m 563.69m 709.63m 945.89m
  alterparam emf=$level
  reset
  tran 1p 40n 0 $&tmax
  write sat.raw v(rf_out) v(source)
end
.endc
.end
