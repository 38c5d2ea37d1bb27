* Constant-gm bias reference for the Komva LNA core

.subckt lna_bias vdd vss pd iout

* power-down complement
Xinv_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static load only
Xinv_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for pMOS mobility

* beta multiplier
Xdiode nbias nbias vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ unit, low Vgs for headroom
Xwide pbias nbias degen vss sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 4x unit
* Xdegen and Xtrim_res are built from one 0.5 by 27.95 um segment, so that
* their ratio holds over the kit's width and head terms.
Xdegen_a degen vss vss rppd w=0.5u l=27.95u b=0 $ four in parallel, 3.6 kohm, sets 360 uA at tt
Xdegen_b degen vss vss rppd w=0.5u l=27.95u b=0
Xdegen_c degen vss vss rppd w=0.5u l=27.95u b=0
Xdegen_d degen vss vss rppd w=0.5u l=27.95u b=0
Xmirror nbias pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ low Vsg for 1.08 V
Xload pbias pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ low Vsg for 1.08 V

* temperature trim
* Xtrim copies nbias, which rises as it gets colder, onto Xtrim_res and pulls that
* current through Xload. Without it the output at ss, 1.08 V and -40 C falls about
* 40% below its tt value.
Xshift_mirror shift pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ quarter of load
Xshift_diode shift shift nbias vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ wide, keeps Xtrim saturated
Xtrim pbias shift trim vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ follower, 12 uA
Xtrim_res_a trim trim_middle vss rppd w=0.5u l=27.95u b=0 $ two in series, 28.7 kohm, a quarter of the load current at tt
Xtrim_res_b trim_middle vss vss rppd w=0.5u l=27.95u b=0

* output mirror
Xout iout pbias vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 as=51.04p ad=48.64p ps=284.8u pd=268.2u $ 8x load for 360 uA

* start-up
Xpullup start pd vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, under 1.5 uA
Xsense start nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ beats Xpullup well below the running nbias
Xkick pbias start nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injection, off once running

* power-down clamps
Xstart_off start pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Xkick off
Xnbias_off nbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ outdrives Xmirror
Xshift_off shift pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ outdrives Xshift_mirror
Xpbias_off pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outdrives Xwide
Xiout_off iout pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges the core replica

.ends lna_bias
