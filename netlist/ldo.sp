* ldo: two-stage error amplifier and PMOS pass device, unity feedback
.subckt ldo VDD VSS IB EN VREF VREG

* enable buffering
Npe1 ENB EN VDD VDD pmos_rvt nfin=2 $ small inverter, static control
Nne1 ENB EN VSS VSS nmos_rvt nfin=2 $ small inverter, static control
Npe2 ENT ENB VDD VDD pmos_rvt nfin=2 $ small inverter, static control
Nne2 ENT ENB VSS VSS nmos_rvt nfin=2 $ small inverter, static control
Nibd IB ENB VSS VSS nmos_rvt nfin=2 $ drains IB and starves the input stage while disabled
Nampoff AMP ENB VSS VSS nmos_rvt nfin=1 $ turns the driver fully on, so the pass gate sits at VDD

* bias
Nib IB IB VSS VSS nmos_rvt nfin=2 $ diode for the 10 uA from bias
Ntail TAIL IB VSS VSS nmos_rvt nfin=1 $ 5 uA tail

* input stage
* The pair is NMOS because VREF reaches 0.60 V at VDD = 0.665 V. lvt inputs keep the tail above
* 70 mV at the 0.35 V bottom tap, and slvt loads leave the pair about 0.1 V at the top tap.
Nina DIODE VREF TAIL TAIL nmos_lvt nfin=2 $ weak inversion, 2.5 uA a side
Ninb AMP VREG TAIL TAIL nmos_lvt nfin=2 $ matched to Nina
Nlda DIODE DIODE VDD VDD pmos_slvt nfin=4 $ low density keeps the load drop near 0.16 V
Nldb AMP DIODE VDD VDD pmos_slvt nfin=4 $ matched to Nlda

* compensation zero
* The loop crosses over on C_out, so the amplifier only needs low gain at high frequency. Rzero sets
* that gain, and Czero adds an integrator below a few MHz for DC accuracy.
Rzero AMP ZERO {2.5k*rscale}
Czero ZERO VDD {25p*cscale}

* gate driver
* AMP falls to VSS whenever the input stage has no bias, which turns the pass device off. Rleak
* sets that state before bias starts, at the cost of about 1 mV of offset.
Ndrv GATE AMP VDD VDD pmos_slvt nfin=8 m=3 $ 24 fins reach 80 uA with AMP at the bottom of its range at ss -40 C
Rgate GATE GROUND {10k*rscale}
Ngnd GROUND ENT VSS VSS nmos_rvt nfin=4 $ opens the Rgate leg while disabled, so the off state draws no current
Rleak AMP VSS {5e6*rscale}

* pass device and output capacitor
Npass VREG GATE VDD VDD pmos_slvt nfin=4 m=300 $ 1200 fins hold 5 mA with 65 mV across at ss 125 C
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
