* Fine-tuning bank of switched MOS capacitors on one ring node
.subckt finebank VREG VSS X FI11 FI10 FI9 FI8 FI7 FI6 FI5 FI4 FI3 FI2 FI1 FI0 FP2 FP1 FP0

* A high bit drives its plate low, which keeps the PMOS channel from inverting and
* removes capacitance. Every inverter above the small bits has a quarter of its
* capacitor's fins, because a softer plate shrinks the step and bends the binary weights.
* Large weights go into nfin with m held at 128 or less, because a larger m stopped
* transients started from the operating point.
* FI7 to FI11 arrive through finedrv, which the three banks share. The plate inverters of
* the smaller bits are their own input inverters, 4 to 16 fins for the logic to drive.

* integral section
NpFI11 plateFI11 FI11 VREG VREG pmos_slvt nfin=4 m=128 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 512 fins hold the plate still against 2048 capacitor fins
NnFI11 plateFI11 FI11 VSS VSS nmos_slvt nfin=4 m=128 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ same as the pull-up
NcapFI11 plateFI11 X plateFI11 VREG pmos_slvt nfin=16 m=128 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07 $ 2048 FI steps
CFI11 plateFI11 VSS {cwire}

NpFI10 plateFI10 FI10 VREG VREG pmos_slvt nfin=2 m=128 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 256 fins hold the plate still against 1024 capacitor fins
NnFI10 plateFI10 FI10 VSS VSS nmos_slvt nfin=2 m=128 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI10 plateFI10 X plateFI10 VREG pmos_slvt nfin=8 m=128 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 1024 FI steps
CFI10 plateFI10 VSS {cwire}

NpFI9 plateFI9 FI9 VREG VREG pmos_slvt nfin=2 m=64 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 128 fins hold the plate still against 512 capacitor fins
NnFI9 plateFI9 FI9 VSS VSS nmos_slvt nfin=2 m=64 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI9 plateFI9 X plateFI9 VREG pmos_slvt nfin=4 m=128 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 512 FI steps
CFI9 plateFI9 VSS {cwire}

NpFI8 plateFI8 FI8 VREG VREG pmos_slvt nfin=2 m=32 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 64 fins hold the plate still against 256 capacitor fins
NnFI8 plateFI8 FI8 VSS VSS nmos_slvt nfin=2 m=32 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI8 plateFI8 X plateFI8 VREG pmos_slvt nfin=2 m=128 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 256 FI steps
CFI8 plateFI8 VSS {cwire}

NpFI7 plateFI7 FI7 VREG VREG pmos_slvt nfin=2 m=16 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 32 fins hold the plate still against 128 capacitor fins
NnFI7 plateFI7 FI7 VSS VSS nmos_slvt nfin=2 m=16 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI7 plateFI7 X plateFI7 VREG pmos_slvt nfin=1 m=128 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 128 FI steps
CFI7 plateFI7 VSS {cwire}

NpFI6 plateFI6 FI6 VREG VREG pmos_slvt nfin=2 m=8 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 16 fins hold the plate still against 64 capacitor fins
NnFI6 plateFI6 FI6 VSS VSS nmos_slvt nfin=2 m=8 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI6 plateFI6 X plateFI6 VREG pmos_slvt nfin=1 m=64 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 64 FI steps
CFI6 plateFI6 VSS {cwire}

NpFI5 plateFI5 FI5 VREG VREG pmos_slvt nfin=2 m=4 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 8 fins hold the plate still against 32 capacitor fins
NnFI5 plateFI5 FI5 VSS VSS nmos_slvt nfin=2 m=4 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI5 plateFI5 X plateFI5 VREG pmos_slvt nfin=1 m=32 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 32 FI steps
CFI5 plateFI5 VSS {cwire}

NpFI4 plateFI4 FI4 VREG VREG pmos_slvt nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 4 fins hold the plate still against 16 capacitor fins
NnFI4 plateFI4 FI4 VSS VSS nmos_slvt nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI4 plateFI4 X plateFI4 VREG pmos_slvt nfin=1 m=16 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 16 FI steps
CFI4 plateFI4 VSS {cwire}

NpFI3 plateFI3 FI3 VREG VREG pmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ smallest inverter, already stiff against this plate
NnFI3 plateFI3 FI3 VSS VSS nmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI3 plateFI3 X plateFI3 VREG pmos_slvt nfin=1 m=8 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 8 FI steps
CFI3 plateFI3 VSS {cwire}

NpFI2 plateFI2 FI2 VREG VREG pmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ smallest inverter, already stiff against this plate
NnFI2 plateFI2 FI2 VSS VSS nmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI2 plateFI2 X plateFI2 VREG pmos_slvt nfin=1 m=4 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 4 FI steps
CFI2 plateFI2 VSS {cwire}

NpFI1 plateFI1 FI1 VREG VREG pmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ smallest inverter, already stiff against this plate
NnFI1 plateFI1 FI1 VSS VSS nmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI1 plateFI1 X plateFI1 VREG pmos_slvt nfin=1 m=2 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 2 FI steps
CFI1 plateFI1 VSS {cwire}

NpFI0 plateFI0 FI0 VREG VREG pmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ smallest inverter, already stiff against this plate
NnFI0 plateFI0 FI0 VSS VSS nmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFI0 plateFI0 X plateFI0 VREG pmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ one fin is one FI step
CFI0 plateFI0 VSS {cwire}

* proportional section
* The 29 nm gates extrapolate the predictive models, which are fitted at 21 nm.
NpFP2 plateFP2 FP2 VREG VREG pmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ smallest inverter, already stiff against this plate
NnFP2 plateFP2 FP2 VSS VSS nmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFP2 plateFP2 X plateFP2 VREG pmos_slvt nfin=2 l=29n m=4 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 4 FP steps
CFP2 plateFP2 VSS {cwire}

NpFP1 plateFP1 FP1 VREG VREG pmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ smallest inverter, already stiff against this plate
NnFP1 plateFP1 FP1 VSS VSS nmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFP1 plateFP1 X plateFP1 VREG pmos_slvt nfin=2 l=29n m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 FP steps
CFP1 plateFP1 VSS {cwire}

NpFP0 plateFP0 FP0 VREG VREG pmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ smallest inverter, already stiff against this plate
NnFP0 plateFP0 FP0 VSS VSS nmos_slvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the pull-up
NcapFP0 plateFP0 X plateFP0 VREG pmos_slvt nfin=2 l=29n asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two 29 nm fins make one FP step about 2.8 FI steps (0.7 MHz), the 1x proportional step
CFP0 plateFP0 VSS {cwire}
.ends
