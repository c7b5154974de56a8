* div8to10: static five-stage Johnson divider, M = 8, 9 or 10
.subckt div8to10 VDD VSS CK RSTN SEL1 SEL0 DIV

* clock inverters
* The stages move on the CK falling edge (C rising). RSTN comes from div2's release
* flop and rises while CK is low, so the first DIV rising edge comes ten div2 input
* cycles and the output delay after the div2 input edge that sampled the release.
Nckp C CK VDD VDD pmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ drives 20 fins of clock gates at 3.25 GHz
Nckn C CK VSS VSS nmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ drives 20 fins of clock gates at 3.25 GHz
Ncnp CN C VDD VDD pmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ drives 20 fins of clock gates at 3.25 GHz
Ncnn CN C VSS VSS nmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ drives 20 fins of clock gates at 3.25 GHz

* reset and select inputs
Nrstp RST RSTN VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nrstn RST RSTN VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nrsip RSTI RST VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ active-low copy for the slave reset
Nrsin RSTI RST VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ active-low copy for the slave reset
Nsl1p S1B SEL1 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nsl1n S1B SEL1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nsl0p S0B SEL0 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path
Nsl0n S0B SEL0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ input inverter, static path

* stage 4 feedback enable, SEL1 or SEL0
Nen4p1 EN4 S1B VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static path
Nen4p0 EN4 S0B VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static path
Nen4n1 EN4 S1B EN4N VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static path
Nen4n0 EN4N S0B VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static path

* Johnson feedback
* D0 is held low in reset as well, so master 0 holds a zero and a release
* while C is high cannot make an edge of its own.
Nfbp4 FP1 Q4 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ three-high stack, one full CK cycle to settle
Nfbpe4 FP1 EN4 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static select input
Nfbp3 FP2 Q3 FP1 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ three-high stack, one full CK cycle to settle
Nfbpe3 FP2 S1B FP1 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static select input
Nfbpr D0 RST FP2 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ three-high stack, one full CK cycle to settle
Nfbn4 D0 Q4 FN4 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, one full CK cycle to settle
Nfbne4 FN4 EN4 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static select input
Nfbn3 D0 Q3 FN3 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, one full CK cycle to settle
Nfbne3 FN3 S1B VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static select input
Nfbnr D0 RST VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ clears D0 in reset

* stage 0 master, open while C is low
Nm0tn D0 CN MA0 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm0tp D0 C MA0 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm0ap MB0 MA0 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm0an MB0 MA0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm0bp MC0 MB0 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm0bn MC0 MB0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm0kn MC0 C MA0 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm0kp MC0 CN MA0 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm0r MA0 RST VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 0 slave, open while C is high
Ns0tn MB0 C SA0 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns0tp MB0 CN SA0 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns0ap Q0 SA0 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns0an Q0 SA0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns0bp SC0 Q0 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns0bn SC0 Q0 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns0kn SC0 CN SA0 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns0kp SC0 C SA0 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns0r SA0 RSTI VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 1 master, open while C is low
Nm1tn Q0 CN MA1 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm1tp Q0 C MA1 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm1ap MB1 MA1 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm1an MB1 MA1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm1bp MC1 MB1 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm1bn MC1 MB1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm1kn MC1 C MA1 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm1kp MC1 CN MA1 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm1r MA1 RST VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 1 slave, open while C is high
Ns1tn MB1 C SA1 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns1tp MB1 CN SA1 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns1ap Q1 SA1 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns1an Q1 SA1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns1bp SC1 Q1 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns1bn SC1 Q1 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns1kn SC1 CN SA1 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns1kp SC1 C SA1 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns1r SA1 RSTI VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 2 master, open while C is low
Nm2tn Q1 CN MA2 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm2tp Q1 C MA2 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm2ap MB2 MA2 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm2an MB2 MA2 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm2bp MC2 MB2 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm2bn MC2 MB2 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm2kn MC2 C MA2 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm2kp MC2 CN MA2 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm2r MA2 RST VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 2 slave, open while C is high
Ns2tn MB2 C SA2 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns2tp MB2 CN SA2 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns2ap Q2 SA2 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns2an Q2 SA2 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns2bp SC2 Q2 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns2bn SC2 Q2 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns2kn SC2 CN SA2 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns2kp SC2 C SA2 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns2r SA2 RSTI VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 3 master, open while C is low
Nm3tn Q2 CN MA3 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm3tp Q2 C MA3 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm3ap MB3 MA3 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm3an MB3 MA3 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm3bp MC3 MB3 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm3bn MC3 MB3 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm3kn MC3 C MA3 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm3kp MC3 CN MA3 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm3r MA3 RST VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 3 slave, open while C is high
Ns3tn MB3 C SA3 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns3tp MB3 CN SA3 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns3ap Q3 SA3 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns3an Q3 SA3 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns3bp SC3 Q3 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns3bn SC3 Q3 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns3kn SC3 CN SA3 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns3kp SC3 C SA3 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns3r SA3 RSTI VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 4 master, open while C is low
Nm4tn Q3 CN MA4 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm4tp Q3 C MA4 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Nm4ap MB4 MA4 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the DIV inverter through the slave
Nm4an MB4 MA4 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the DIV inverter through the slave
Nm4bp MC4 MB4 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm4bn MC4 MB4 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm4kn MC4 C MA4 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm4kp MC4 CN MA4 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Nm4r MA4 RST VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* stage 4 slave, open while C is high
Ns4tn MB4 C SA4 VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the DIV inverter through the slave
Ns4tp MB4 CN SA4 VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the DIV inverter through the slave
Ns4ap Q4 SA4 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns4an Q4 SA4 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ minimum, 3.25 GHz shift
Ns4bp SC4 Q4 VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns4bn SC4 Q4 VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns4kn SC4 CN SA4 VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns4kp SC4 C SA4 VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ keeper, minimum
Ns4r SA4 RSTI VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overpowers the one-fin keeper when reset is asserted

* output
* DIV is taken from SA4 to keep one gate off the timing edge.
Nop DIV SA4 VDD VDD pmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ drives the pulsegen DIV inverter (16 fins) and wire
Non DIV SA4 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ falling edge is not timed

* wire load
Cc C VSS {cwire}
Ccn CN VSS {cwire}
Crst RST VSS {cwire}
Crsti RSTI VSS {cwire}
Cs1b S1B VSS {cwire}
Cs0b S0B VSS {cwire}
Cen4 EN4 VSS {cwire}
Cen4n EN4N VSS {cwire}
Cfp1 FP1 VSS {cwire}
Cfp2 FP2 VSS {cwire}
Cfn4 FN4 VSS {cwire}
Cfn3 FN3 VSS {cwire}
Cd0 D0 VSS {cwire}
Cma0 MA0 VSS {cwire}
Cmb0 MB0 VSS {cwire}
Cmc0 MC0 VSS {cwire}
Csa0 SA0 VSS {cwire}
Cq0 Q0 VSS {cwire}
Csc0 SC0 VSS {cwire}
Cma1 MA1 VSS {cwire}
Cmb1 MB1 VSS {cwire}
Cmc1 MC1 VSS {cwire}
Csa1 SA1 VSS {cwire}
Cq1 Q1 VSS {cwire}
Csc1 SC1 VSS {cwire}
Cma2 MA2 VSS {cwire}
Cmb2 MB2 VSS {cwire}
Cmc2 MC2 VSS {cwire}
Csa2 SA2 VSS {cwire}
Cq2 Q2 VSS {cwire}
Csc2 SC2 VSS {cwire}
Cma3 MA3 VSS {cwire}
Cmb3 MB3 VSS {cwire}
Cmc3 MC3 VSS {cwire}
Csa3 SA3 VSS {cwire}
Cq3 Q3 VSS {cwire}
Csc3 SC3 VSS {cwire}
Cma4 MA4 VSS {cwire}
Cmb4 MB4 VSS {cwire}
Cmc4 MC4 VSS {cwire}
Csa4 SA4 VSS {cwire}
Cq4 Q4 VSS {cwire}
Csc4 SC4 VSS {cwire}
Cdiv DIV VSS {cwire}
.ends
