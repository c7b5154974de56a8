* ldo: two-stage error amplifier and PMOS pass device, unity feedback
.subckt ldo VDD VSS IB EN VREF VREG

* enable buffering
Npe1 ENB EN VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nne1 ENB EN VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Npe2 ENT ENB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nne2 ENT ENB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small inverter, static control
Nibd IB ENB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drains IB and starves the input stage while disabled
Nampoff AMP ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ turns the driver fully on, so the pass gate sits at VDD

* bias
Nib IB IB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ diode for the 10 uA from bias
Ntail TAIL IB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 5 uA tail

* input stage
* The pair is NMOS because VREF reaches 0.60 V at VDD = 0.665 V. lvt inputs keep the tail above
* 70 mV at the 0.35 V bottom tap, and slvt loads leave the pair about 0.1 V at the top tap.
Nina DIODE VREF TAIL TAIL nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak inversion, 2.5 uA a side
Ninb AMP VREG TAIL TAIL nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matched to Nina
Nlda DIODE DIODE VDD VDD pmos_slvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ low density keeps the load drop near 0.16 V
Nldb AMP DIODE VDD VDD pmos_slvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ matched to Nlda

* compensation zero
* The loop crosses over on C_out, so the amplifier only needs low gain at high frequency. Rzero sets
* that gain, and Czero adds an integrator below a few MHz for DC accuracy.
Rzero AMP ZERO {2.5k*rscale}
Czero ZERO VDD {25p*cscale}

* gate driver
* AMP falls to VSS whenever the input stage has no bias, which turns the pass device off. Rleak
* sets that state before bias starts, at the cost of about 1 mV of offset.
Ndrv GATE AMP VDD VDD pmos_slvt nfin=8 m=3 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 24 fins reach 80 uA with AMP at the bottom of its range at ss -40 C
Rgate GATE GROUND {10k*rscale}
Ngnd GROUND ENT VSS VSS nmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ opens the Rgate leg while disabled, so the off state draws no current
Rleak AMP VSS {5e6*rscale}

* pass device and output capacitor
Npass VREG GATE VDD VDD pmos_slvt nfin=4 m=300 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 1200 fins hold 5 mA with 65 mV across at ss 125 C
Cout VREG VSS {200p*cscale}

* wiring
CWENB ENB VSS {cwire}
CWENT ENT VSS {cwire}
CWGROUND GROUND VSS {cwire}
CWIB IB VSS {cwire}
CWTAIL TAIL VSS {cwire}
CWDIODE DIODE VSS {cwire}
CWAMP AMP VSS {cwire}
CWZERO ZERO VSS {cwire}
CWGATE GATE VSS {cwire}
CWVREG VREG VSS {cwire}
.ends
