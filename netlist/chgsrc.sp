* chgsrc: switched 200 uA PMOS source into the C-2C DAC
.subckt chgsrc VDD VSS IB CHG VS1

* input buffer
Nchgp CHGB CHG VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the 80-fin charge switch in about 10 ps
Nchgn CHGB CHG VSS VSS nmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ matches the PMOS so both window edges see one delay
Ndrvp CHGD CHGB VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the dump switch gate
Ndrvn CHGD CHGB VSS VSS nmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the dump switch gate

* mirror
Ndiode1 IBM IB VDD VDD pmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 32 fins at 20 uA keep the mirror near threshold for headroom
Ndiode2 IB IB IBM VDD pmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ stacked gate doubles the length and halves the DIBL slope
Nmirror1 TAILM IB VDD VDD pmos_rvt nfin=4 m=80 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 10x the diode, 200 uA
Nmirror2 TAIL IB TAILM VDD pmos_rvt nfin=4 m=80 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ stacked like the diode so the ratio holds

* The mirror gate is held by a large cap to VDD because TAIL follows VS1 and its swing
* through the mirror's Cgd would otherwise lift IB by 13 mV and sag the current 20% in a window.
Cbias IB VDD {1p*cscale}

* steering pair
Ncharge VS1 CHGB TAIL VDD pmos_slvt nfin=4 m=20 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ low on-resistance keeps the mirror saturated up to VS1 = 0.47 V at 0.665 V
Ndump VSS CHGD TAIL VDD pmos_slvt nfin=4 m=20 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ same as the charge switch so TAIL starts each window at one level

Cchgb CHGB VSS {cwire}
Cchgd CHGD VSS {cwire}
Cibm IBM VSS {cwire}
Ctailm TAILM VSS {cwire}
Ctail TAIL VSS {cwire}
Cvs1 VS1 VSS {cwire}
.ends
