* lna_bias start-up and power-down, block deck

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/lna_bias.spice

.param vdd=1.2

* supplies
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vlogic vdd_logic 0 pwl(0 0 10u {vdd})

* power-down pin, high from 20 us to 28 us
Vpd_in pd_in 0 pwl(0 0 20u 0 20.002u {vdd} 28u {vdd} 28.002u 0)
Xpd_buf pd pd_in vdd_logic 0 sg13g2_buf_1

Xbias vdd 0 pd iout lna_bias

* core replica
Vsense iout replica 0
Xreplica replica replica 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

.control
tran 10n 40u 0 10n

let isupply = -i(Vsupply)
let ireplica = i(Vsense)

* settled figures
meas tran isupply_run avg isupply from=19u to=20u
meas tran iout_run avg ireplica from=19u to=20u
meas tran isupply_off avg isupply from=27.8u to=28u
meas tran iout_end avg ireplica from=39u to=40u
meas tran isupply_end avg isupply from=39u to=40u
let iblock_run = isupply_run - iout_run

* bias nodes at the end of power-down
meas tran vdd_off find v(vdd) at=27.99u
meas tran nbias_off find v(xbias.nbias) at=27.99u
meas tran pbias_off find v(xbias.pbias) at=27.99u
meas tran shift_off find v(xbias.shift) at=27.99u
meas tran iout_off find v(iout) at=27.99u
let vsg_off = vdd_off - pbias_off

* start-up times, last exit from a 2% band around the final supply current.
* A band that is never left counts as zero and one not reached by the end of
* its window as the window's length, so no measure is left without a value.
let half_vdd = vdd_off / 2
meas tran pd_fall when v(pd)=$&half_vdd fall=1 from=27u
let deviation = abs(isupply - isupply_end) / isupply_end
meas tran ramp_last find deviation at=19.99u
if ramp_last > 0.02
    let start_ramp = 10u
else
    meas tran settle_ramp when deviation=0.02 cross=last from=0 to=20u
    let start_ramp = settle_ramp - 10u
    let start_ramp = (start_ramp + abs(start_ramp)) / 2
end
meas tran pd_worst max deviation from=28u to=40u
meas tran pd_last find deviation at=39.99u
if pd_worst < 0.02
    let start_pd = 0
else
    if pd_last > 0.02
        let start_pd = 40u - pd_fall
    else
        meas tran settle_pd when deviation=0.02 cross=last from=28u to=40u
        let start_pd = settle_pd - pd_fall
        let start_pd = (start_pd + abs(start_pd)) / 2
    end
end

* Restart, from the pd edge to the output current's last exit from a 2% band
* around its final value. A reference that ends under half the design
* current (360 uA at tt) has not restarted and gives the run's length.
let restart = 40u
if iout_end > 180e-6
    let iout_deviation = abs(ireplica - iout_end) / iout_end
    meas tran out_worst max iout_deviation from=28u to=40u
    meas tran out_last find iout_deviation at=39.99u
    if out_worst < 0.02
        let restart = 0
    end
    if out_worst >= 0.02 and out_last <= 0.02
        meas tran settle_out when iout_deviation=0.02 cross=last from=28u to=40u
        let restart = settle_out - pd_fall
        let restart = (restart + abs(restart)) / 2
    end
end
let restart_us = restart * 1e6

print iblock_run vsg_off start_ramp start_pd restart_us
.endc

.end
