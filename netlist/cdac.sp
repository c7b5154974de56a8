* cdac: 11-bit C-2C DAC with trim and noise-shaping bits, charge sharing into C2
.subckt cdac VDD VSS VS1 VS2 DVC SHR RST CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NSU3 NSU2 NSU1 NSU0 NSD3 NSD2 NSD1 NSD0

* input inverters
Ndvcp DVCX DVC VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ own input inverter, drives the 24-fin stage
Ndvcn DVCX DVC VSS VSS nmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ own input inverter, drives the 24-fin stage
Nshrp SHRB SHR VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ own input inverter, drives the PMOS of the share gate
Nshrn SHRB SHR VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ own input inverter, drives the PMOS of the share gate
Nrstp RSTB RST VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ own input inverter, drives the 32-fin stage
Nrstn RSTB RST VSS VSS nmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ own input inverter, drives the 32-fin stage
Ncalp CALB CAL VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ncaln CALB CAL VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim6p TRIMB6 TRIM6 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim6n TRIMB6 TRIM6 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim5p TRIMB5 TRIM5 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim5n TRIMB5 TRIM5 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim4p TRIMB4 TRIM4 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim4n TRIMB4 TRIM4 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim3p TRIMB3 TRIM3 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim3n TRIMB3 TRIM3 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim2p TRIMB2 TRIM2 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim2n TRIMB2 TRIM2 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim1p TRIMB1 TRIM1 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim1n TRIMB1 TRIM1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim0p TRIMB0 TRIM0 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Ntrim0n TRIMB0 TRIM0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static during a cycle
Nnsu3p NSUB3 NSU3 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsu3n NSUB3 NSU3 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsu2p NSUB2 NSU2 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsu2n NSUB2 NSU2 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsu1p NSUB1 NSU1 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsu1n NSUB1 NSU1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsu0p NSUB0 NSU0 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsu0n NSUB0 NSU0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsd3p NSDB3 NSD3 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsd3n NSDB3 NSD3 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsd2p NSDB2 NSD2 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsd2n NSDB2 NSD2 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsd1p NSDB1 NSD1 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsd1n NSDB1 NSD1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsd0p NSDB0 NSD0 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC
Nnsd0n NSDB0 NSD0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ settles by 0.3 ns, long before DVC

* phase drivers
Ndvcdp DVCD DVCX VDD VDD pmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the two NANDs and the last stage, about 120 fins
Ndvcdn DVCD DVCX VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the two NANDs and the last stage, about 120 fins
Ndvcbp DVCB DVCD VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ fans out to six trim NOR gates, about 220 fins
Ndvcbn DVCB DVCD VSS VSS nmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ fans out to six trim NOR gates, about 220 fins
Nshrdp SHRD SHRB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the NMOS of the share gate
Nshrdn SHRD SHRB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the NMOS of the share gate
Nrstdp RSTD RSTB VDD VDD pmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives eleven reset switches and four plates, about 170 fins
Nrstdn RSTD RSTB VSS VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives eleven reset switches and four plates, about 170 fins

* noise-shaping enable
Nenp1 ENB DVCD VDD VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND of DVC and not CAL, drives about 130 fins
Nenp2 ENB CALB VDD VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND of DVC and not CAL, drives about 130 fins
Nenn1 ENB DVCD ENX VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair of the NAND
Nenn2 ENX CALB VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair of the NAND
Nenp EN ENB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ fans out to four small NOR gates
Nenn EN ENB VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ fans out to four small NOR gates

* trim plate drivers
* TRIM6 rests at VDD, so its plate is a NAND and the others are NORs.
Np6a P6 DVCD VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 50 fF MSB plate against ladder kicks
Np6b P6 TRIMB6 VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 50 fF MSB plate against ladder kicks
Nn6a P6 DVCD P6X VSS nmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, about 0.3 kohm at ss
Nn6b P6X TRIMB6 VSS VSS nmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, about 0.3 kohm at ss
Np5a P5Y DVCB VDD VDD pmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 48 fF plate
Np5b P5 TRIMB5 P5Y VDD pmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 48 fF plate
Np5c P5 DVCB VSS VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 48 fF plate against ladder kicks
Np5d P5 TRIMB5 VSS VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 48 fF plate against ladder kicks
Np4a P4Y DVCB VDD VDD pmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 44 fF plate
Np4b P4 TRIMB4 P4Y VDD pmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 44 fF plate
Np4c P4 DVCB VSS VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 44 fF plate against ladder kicks
Np4d P4 TRIMB4 VSS VSS nmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 44 fF plate against ladder kicks
Np3a P3Y DVCB VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 40 fF plate
Np3b P3 TRIMB3 P3Y VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 40 fF plate
Np3c P3 DVCB VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 40 fF plate against ladder kicks
Np3d P3 TRIMB3 VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 40 fF plate against ladder kicks
Np2a P2Y DVCB VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 35 fF plate
Np2b P2 TRIMB2 P2Y VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 35 fF plate
Np2c P2 DVCB VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 35 fF plate against ladder kicks
Np2d P2 TRIMB2 VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 35 fF plate against ladder kicks
Np1a P1Y DVCB VDD VDD pmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 30 fF plate
Np1b P1 TRIMB1 P1Y VDD pmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 30 fF plate
Np1c P1 DVCB VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 30 fF plate against ladder kicks
Np1d P1 TRIMB1 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 30 fF plate against ladder kicks
Np0a P0Y DVCB VDD VDD pmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF plate
Np0b P0 TRIMB0 P0Y VDD pmos_rvt nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF plate
Np0c P0 DVCB VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF plate against ladder kicks
Np0d P0 TRIMB0 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF plate against ladder kicks

* noise-shaping plate drivers
* The down halves sit at VSS during reset and rise at its end, so their step later leaves
* the NS nodes near VSS. Stepping down from a reset level of VSS would take the nodes 0.2 V
* below ground, where the reset switches conduct and eat a quarter of the NS step at ss.
Npu3a PU3Y ENB VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF half plate, held against the kick of its node
Npu3b PU3 NSUB3 PU3Y VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF half plate, held against the kick of its node
Npu3c PU3 ENB VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF half plate against ladder kicks
Npu3d PU3 NSUB3 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF half plate against ladder kicks
Npu2a PU2Y ENB VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF half plate, held against the kick of its node
Npu2b PU2 NSUB2 PU2Y VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF half plate, held against the kick of its node
Npu2c PU2 ENB VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF half plate against ladder kicks
Npu2d PU2 NSUB2 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF half plate against ladder kicks
Npu1a PU1Y ENB VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF half plate, held against the kick of its node
Npu1b PU1 NSUB1 PU1Y VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF half plate, held against the kick of its node
Npu1c PU1 ENB VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF half plate against ladder kicks
Npu1d PU1 NSUB1 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF half plate against ladder kicks
Npu0a PU0Y ENB VDD VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF half plate, held against the kick of its node
Npu0b PU0 NSUB0 PU0Y VDD pmos_rvt nfin=4 m=6 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair for the 26 fF half plate, held against the kick of its node
Npu0c PU0 ENB VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF half plate against ladder kicks
Npu0d PU0 NSUB0 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ holds the 26 fF half plate against ladder kicks
Npx3a PX3Y ENB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair for the gate of the down-half driver
Npx3b PX3 NSDB3 PX3Y VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair for the gate of the down-half driver
Npx3c PX3 ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds the gate of the down-half driver against ladder kicks
Npx3d PX3 NSDB3 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds the gate of the down-half driver against ladder kicks
Npd3a PD3Y RSTD VDD VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, restores the half plate after reset
Npd3b PD3 PX3 PD3Y VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, holds the half plate against the kick of its node
Npd3c PD3 RSTD VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ holds the half plate at VSS during reset
Npd3d PD3 PX3 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 26 fF half plate settles within 0.3 ns at ss
Npx2a PX2Y ENB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair for the gate of the down-half driver
Npx2b PX2 NSDB2 PX2Y VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair for the gate of the down-half driver
Npx2c PX2 ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds the gate of the down-half driver against ladder kicks
Npx2d PX2 NSDB2 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds the gate of the down-half driver against ladder kicks
Npd2a PD2Y RSTD VDD VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, restores the half plate after reset
Npd2b PD2 PX2 PD2Y VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, holds the half plate against the kick of its node
Npd2c PD2 RSTD VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ holds the half plate at VSS during reset
Npd2d PD2 PX2 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 26 fF half plate settles within 0.3 ns at ss
Npx1a PX1Y ENB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair for the gate of the down-half driver
Npx1b PX1 NSDB1 PX1Y VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair for the gate of the down-half driver
Npx1c PX1 ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds the gate of the down-half driver against ladder kicks
Npx1d PX1 NSDB1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds the gate of the down-half driver against ladder kicks
Npd1a PD1Y RSTD VDD VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, restores the half plate after reset
Npd1b PD1 PX1 PD1Y VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, holds the half plate against the kick of its node
Npd1c PD1 RSTD VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ holds the half plate at VSS during reset
Npd1d PD1 PX1 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 26 fF half plate settles within 0.3 ns at ss
Npx0a PX0Y ENB VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair for the gate of the down-half driver
Npx0b PX0 NSDB0 PX0Y VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair for the gate of the down-half driver
Npx0c PX0 ENB VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds the gate of the down-half driver against ladder kicks
Npx0d PX0 NSDB0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ holds the gate of the down-half driver against ladder kicks
Npd0a PD0Y RSTD VDD VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, restores the half plate after reset
Npd0b PD0 PX0 PD0Y VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pair, holds the half plate against the kick of its node
Npd0c PD0 RSTD VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ holds the half plate at VSS during reset
Npd0d PD0 PX0 VSS VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ 26 fF half plate settles within 0.3 ns at ss

* ladder
* The NS halves each carry the full binary weight of their bit, so the four NS bits weigh two trim
* LSBs and the bit caps are sized for a full scale of 129 trim LSBs (about 5.43 mV each).
Ct6 VS1 P6 {49.61f*cscale}
Cc5 VS1 L5 {105.43f*cscale}
Ct5 L5 P5 {47.52f*cscale}
Cc4 L5 L4 {105.43f*cscale}
Ct4 L4 P4 {44.39f*cscale}
Cc3 L4 L3 {105.43f*cscale}
Ct3 L3 P3 {40.16f*cscale}
Cc2 L3 L2 {105.43f*cscale}
Ct2 L2 P2 {35.14f*cscale}
Cc1 L2 L1 {105.43f*cscale}
Ct1 L1 P1 {30.12f*cscale}
Cc0 L1 L0 {105.43f*cscale}
Ct0 L0 P0 {26.36f*cscale}
Cs3 L0 S3 {105.43f*cscale}
Cu3 S3 PU3 {26.36f*cscale}
Cd3 S3 PD3 {26.36f*cscale}
Cs2 S3 S2 {105.43f*cscale}
Cu2 S2 PU2 {26.36f*cscale}
Cd2 S2 PD2 {26.36f*cscale}
Cs1 S2 S1 {105.43f*cscale}
Cu1 S1 PU1 {26.36f*cscale}
Cd1 S1 PD1 {26.36f*cscale}
Cs0 S1 S0 {105.43f*cscale}
Cu0 S0 PU0 {26.36f*cscale}
Cd0 S0 PD0 {26.36f*cscale}
Cterm S0 VSS {52.71f*cscale}

* reset switches
Nrvs1 VS1 RSTD VSS VSS nmos_rvt nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ clears VS1 to 0.1 mV in the 0.4 ns left after DVC falls at ss
Nrl5 L5 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrl4 L4 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrl3 L3 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrl2 L2 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrl1 L1 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrl0 L0 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrs3 S3 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrs2 S2 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrs1 S1 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant
Nrs0 S0 RSTD VSS VSS nmos_rvt nfin=4 m=3 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ every ladder node floats between resets, 12 fins match the VS1 time constant

* charge sharing
Nsharen VS1 SHRD VS2 VSS nmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ transmission gate for mid-rail levels, about 0.5 kohm
Nsharep VS1 SHRB VS2 VDD pmos_rvt nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ matches the NMOS so their injection cancels
C2 VS2 VSS {400f*cscale}

Cwcalb CALB VSS {cwire}
Cwdvcb DVCB VSS {cwire}
Cwdvcd DVCD VSS {cwire}
Cwdvcx DVCX VSS {cwire}
Cwen EN VSS {cwire}
Cwenb ENB VSS {cwire}
Cwenx ENX VSS {cwire}
Cwl0 L0 VSS {cwire}
Cwl1 L1 VSS {cwire}
Cwl2 L2 VSS {cwire}
Cwl3 L3 VSS {cwire}
Cwl4 L4 VSS {cwire}
Cwl5 L5 VSS {cwire}
Cwnsdb0 NSDB0 VSS {cwire}
Cwnsdb1 NSDB1 VSS {cwire}
Cwnsdb2 NSDB2 VSS {cwire}
Cwnsdb3 NSDB3 VSS {cwire}
Cwnsub0 NSUB0 VSS {cwire}
Cwnsub1 NSUB1 VSS {cwire}
Cwnsub2 NSUB2 VSS {cwire}
Cwnsub3 NSUB3 VSS {cwire}
Cwp0 P0 VSS {cwire}
Cwp0y P0Y VSS {cwire}
Cwp1 P1 VSS {cwire}
Cwp1y P1Y VSS {cwire}
Cwp2 P2 VSS {cwire}
Cwp2y P2Y VSS {cwire}
Cwp3 P3 VSS {cwire}
Cwp3y P3Y VSS {cwire}
Cwp4 P4 VSS {cwire}
Cwp4y P4Y VSS {cwire}
Cwp5 P5 VSS {cwire}
Cwp5y P5Y VSS {cwire}
Cwp6 P6 VSS {cwire}
Cwp6x P6X VSS {cwire}
Cwpd0 PD0 VSS {cwire}
Cwpd0y PD0Y VSS {cwire}
Cwpd1 PD1 VSS {cwire}
Cwpd1y PD1Y VSS {cwire}
Cwpd2 PD2 VSS {cwire}
Cwpd2y PD2Y VSS {cwire}
Cwpd3 PD3 VSS {cwire}
Cwpd3y PD3Y VSS {cwire}
Cwpu0 PU0 VSS {cwire}
Cwpu0y PU0Y VSS {cwire}
Cwpu1 PU1 VSS {cwire}
Cwpu1y PU1Y VSS {cwire}
Cwpu2 PU2 VSS {cwire}
Cwpu2y PU2Y VSS {cwire}
Cwpu3 PU3 VSS {cwire}
Cwpu3y PU3Y VSS {cwire}
Cwpx0 PX0 VSS {cwire}
Cwpx0y PX0Y VSS {cwire}
Cwpx1 PX1 VSS {cwire}
Cwpx1y PX1Y VSS {cwire}
Cwpx2 PX2 VSS {cwire}
Cwpx2y PX2Y VSS {cwire}
Cwpx3 PX3 VSS {cwire}
Cwpx3y PX3Y VSS {cwire}
Cwrstb RSTB VSS {cwire}
Cwrstd RSTD VSS {cwire}
Cws0 S0 VSS {cwire}
Cws1 S1 VSS {cwire}
Cws2 S2 VSS {cwire}
Cws3 S3 VSS {cwire}
Cwshrb SHRB VSS {cwire}
Cwshrd SHRD VSS {cwire}
Cwtrimb0 TRIMB0 VSS {cwire}
Cwtrimb1 TRIMB1 VSS {cwire}
Cwtrimb2 TRIMB2 VSS {cwire}
Cwtrimb3 TRIMB3 VSS {cwire}
Cwtrimb4 TRIMB4 VSS {cwire}
Cwtrimb5 TRIMB5 VSS {cwire}
Cwtrimb6 TRIMB6 VSS {cwire}
Cwvs1 VS1 VSS {cwire}
Cwvs2 VS2 VSS {cwire}
.ends
