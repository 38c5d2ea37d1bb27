* Komva LNA gain settling after mode-pin edges, -40 dBm tone
.include ../cells/lna.spice

.param vdd=1.2

* step ceiling, halved by the step convergence runs
.param tmax=10p
.csparam tmax={tmax}

* supply, and the logic supply of the pin buffers
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* mode goes low to high at 300 ns and back at 550 ns, pd stays low. Each edge
* kicks the gate by about 2.3 mV, which decays to 0.46 mV in 250 ns at tt,
* far inside the 1 dB band; the controller's hold is 219 ns.
vmodein modein 0 pwl(0 0 300n 0 300.1n {vdd} 550n {vdd} 550.1n 0)
vpdin pdin 0 0
xbufmode mode modein vlogic 0 sg13g2_buf_1
xbufpd pd pdin vlogic 0 sg13g2_buf_1

* -40 dBm available from 50 ohm, started after 20 ns
vsource source 0 dc 0 sin(0 6.3246m 2.44g 20n)
rsource source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out mode pd vdd 0 lna

.control
tran 1p 800n 0 $&tmax
write settle.raw v(rf_out) v(xdut.g) v(mode)
.endc
.end
