* Drivers for the fine banks' heavy bits, shared by the three banks
.subckt finedrv VREG VSS FI11 FI10 FI9 FI8 FI7 G11 G10 G9 G8 G7

* Each chain has an even number of stages, so G follows FI. The chains run on VREG like the plate
* inverters they drive, because a VDD-level high from the logic only turns their PMOS harder off.
* One set serves all three banks to keep the device count of every ring deck down, so each last
* stage sees three banks' plate inverters.

* FI11, 3 x 1024 fins of plate inverter gate
NpA11 A11 FI11 VREG VREG pmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, two fins of load for the logic
NnA11 A11 FI11 VSS VSS nmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ same as the pull-up
NpB11 B11 A11 VREG VREG pmos_slvt nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07 $ fan-out 6
NnB11 B11 A11 VSS VSS nmos_slvt nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07 $ same as the pull-up
NpC11 C11 B11 VREG VREG pmos_slvt nfin=4 m=9 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ fan-out 6
NnC11 C11 B11 VSS VSS nmos_slvt nfin=4 m=9 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ same as the pull-up
NpG11 G11 C11 VREG VREG pmos_slvt nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ fan-out 7 in, 6 out into 3072 fins
NnG11 G11 C11 VSS VSS nmos_slvt nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ same as the pull-up
CA11 A11 VSS {cwire}
CB11 B11 VSS {cwire}
CC11 C11 VSS {cwire}
CG11 G11 VSS {cwire}

* FI10, 3 x 512 fins
NpA10 A10 FI10 VREG VREG pmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, two fins of load for the logic
NnA10 A10 FI10 VSS VSS nmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ same as the pull-up
NpB10 B10 A10 VREG VREG pmos_slvt nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07 $ fan-out 5
NnB10 B10 A10 VSS VSS nmos_slvt nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07 $ same as the pull-up
NpC10 C10 B10 VREG VREG pmos_slvt nfin=4 m=7 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ fan-out 5.6
NnC10 C10 B10 VSS VSS nmos_slvt nfin=4 m=7 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ same as the pull-up
NpG10 G10 C10 VREG VREG pmos_slvt nfin=4 m=40 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ fan-out 5.7 in, 4.8 out into 1536 fins
NnG10 G10 C10 VSS VSS nmos_slvt nfin=4 m=40 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ same as the pull-up
CA10 A10 VSS {cwire}
CB10 B10 VSS {cwire}
CC10 C10 VSS {cwire}
CG10 G10 VSS {cwire}

* FI9, 3 x 256 fins
NpA9 A9 FI9 VREG VREG pmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, two fins of load for the logic
NnA9 A9 FI9 VSS VSS nmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ same as the pull-up
NpB9 B9 A9 VREG VREG pmos_slvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ fan-out 4
NnB9 B9 A9 VSS VSS nmos_slvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ same as the pull-up
NpC9 C9 B9 VREG VREG pmos_slvt nfin=3 m=6 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ fan-out 4.5
NnC9 C9 B9 VSS VSS nmos_slvt nfin=3 m=6 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ same as the pull-up
NpG9 G9 C9 VREG VREG pmos_slvt nfin=4 m=22 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ fan-out 4.9 in, 4.4 out into 768 fins
NnG9 G9 C9 VSS VSS nmos_slvt nfin=4 m=22 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ same as the pull-up
CA9 A9 VSS {cwire}
CB9 B9 VSS {cwire}
CC9 C9 VSS {cwire}
CG9 G9 VSS {cwire}

* FI8, 3 x 128 fins
NpA8 A8 FI8 VREG VREG pmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, two fins of load for the logic
NnA8 A8 FI8 VSS VSS nmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ same as the pull-up
NpG8 G8 A8 VREG VREG pmos_slvt nfin=7 m=2 asej=5.103e-15 adej=5.103e-15 psej=2.43e-07 pdej=2.43e-07 $ fan-out 14 in and out
NnG8 G8 A8 VSS VSS nmos_slvt nfin=7 m=2 asej=5.103e-15 adej=5.103e-15 psej=2.43e-07 pdej=2.43e-07 $ same as the pull-up
CA8 A8 VSS {cwire}
CG8 G8 VSS {cwire}

* FI7, 3 x 32 fins
NpA7 A7 FI7 VREG VREG pmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, two fins of load for the logic
NnA7 A7 FI7 VSS VSS nmos_slvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ same as the pull-up
NpG7 G7 A7 VREG VREG pmos_slvt nfin=7 asej=5.103e-15 adej=5.103e-15 psej=2.43e-07 pdej=2.43e-07 $ fan-out 7 in and out
NnG7 G7 A7 VSS VSS nmos_slvt nfin=7 asej=5.103e-15 adej=5.103e-15 psej=2.43e-07 pdej=2.43e-07 $ same as the pull-up
CA7 A7 VSS {cwire}
CG7 G7 VSS {cwire}
.ends
