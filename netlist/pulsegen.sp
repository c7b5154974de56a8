* Detector phase generator
.subckt pulsegen VDD VSS REF DIV CAL CLKREF CHG DVC SHR CMP RST

* input inverters
Npref refb REF VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ twin of the DIV inverter, 8 fins keep the CAL skew spread near 1 ps
Nnref refb REF VSS VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ twin of the DIV inverter, 8 fins keep the CAL skew spread near 1 ps
Npdiv divb DIV VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ twin of the REF inverter, 8 fins for matching
Nndiv divb DIV VSS VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ twin of the REF inverter, 8 fins for matching
Npcal calb CAL VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static select, minimum size
Nncal calb CAL VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static select, minimum size
Npcalt calt calb VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static select, minimum size
Nncalt calt calb VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ static select, minimum size

* REF path mux, both inputs REF
Npra1 rmuxa refb VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 8 fins for matching, twin of every other mux leg
Npra2 rmux calt rmuxa VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ on when CAL is low
Nnra2 rmux calb rmuxb VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ on when CAL is low
Nnra1 rmuxb refb VSS VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 8 fins for matching, twin of every other mux leg
Nprc1 rmuxc refb VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 8 fins for matching, twin of every other mux leg
Nprc2 rmux calb rmuxc VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ on when CAL is high
Nnrc2 rmux calt rmuxd VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ on when CAL is high
Nnrc1 rmuxd refb VSS VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 8 fins for matching, twin of every other mux leg

* DIV path mux, REF selected in CAL
Npda1 dmuxa divb VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 8 fins for matching, twin of every other mux leg
Npda2 dmux calt dmuxa VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ on when CAL is low
Nnda2 dmux calb dmuxb VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ on when CAL is low
Nnda1 dmuxb divb VSS VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 8 fins for matching, twin of every other mux leg
Npdc1 dmuxc refb VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 8 fins for matching, twin of every other mux leg
Npdc2 dmux calb dmuxc VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ on when CAL is high
Nndc2 dmux calt dmuxd VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ on when CAL is high
Nndc1 dmuxd refb VSS VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ 8 fins for matching, twin of every other mux leg

* Two legs that never turn on give divb the same three gate loads that refb carries, one on each mux output.
* Without them the DIV inverter is lighter than the REF inverter in normal mode, and CAL would centre on a
* different window than the one the loop locks to.
Npdr1 dummya divb VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ load twin of a REF mux leg
Npdr2 rmux VDD dummya VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ held off
Nndr2 rmux VSS dummyb VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ held off
Nndr1 dummyb divb VSS VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ load twin of a REF mux leg
Npdd1 dummyc divb VDD VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ load twin of a REF mux leg
Npdd2 dmux VDD dummyc VDD pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ held off
Nndd2 dmux VSS dummyd VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ held off
Nndd1 dummyd divb VSS VSS nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 $ load twin of a REF mux leg

* REF clock
Nprbar rbar rmux VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same load on both mux outputs
Nnrbar rbar rmux VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same load on both mux outputs
Nprclk rclk rbar VDD VDD pmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ fans out to the flop, window gate, delay line and CMP driver
Nnrclk rclk rbar VSS VSS nmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ fans out to the flop, window gate, delay line and CMP driver
Nprclkb rclkb rclk VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ flop arming and CLKREF, not timing critical
Nnrclkb rclkb rclk VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ flop arming and CLKREF, not timing critical

* DIV clock with T_mid delay
Npdbar dbar dmux VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same load on both mux outputs, drives the T_mid RC
Nndbar dbar dmux VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same load on both mux outputs, drives the T_mid RC
Rmid dbar dslow {20k*rscale}
Cmid dslow VSS {10f*cscale}
Npdclk dclk dslow VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ squares the slow ramp
Nndclk dclk dslow VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ squares the slow ramp
Npdclkb dclkb dclk VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ flop arming only
Nndclkb dclkb dclk VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ flop arming only

* REF flop, set on rclk rising
Npmrb1 mrbx mr VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Npmrb2 mrb rclkb mrbx VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Nnmrb1 mrb mr VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Nnmrb2 mrb rclkb VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Npmr1 mrx mrb VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Npmr2 mr resetr mrx VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Nnmr1 mr mrb VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Nnmr2 mr resetr VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Npqrb1 qrbx rclk VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ AOI pull-up
Npqrb2 qrbx mr VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ AOI pull-up
Npqrb3 qrb qr qrbx VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ AOI pull-up
Nnqrb1 qrb rclk qrby VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ sets the flop, timing critical
Nnqrb2 qrby mr VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ sets the flop, timing critical
Nnqrb3 qrb qr VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ hold only
Npqr1 qrx qrb VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ starts CHG, series pair
Npqr2 qr resetr qrx VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ starts CHG, series pair
Nnqr1 qr qrb VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ output pull-down
Nnqr2 qr resetr VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ clears the flop

* DIV flop, set on dclk rising
Npmdb1 mdbx md VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Npmdb2 mdb dclkb mdbx VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Nnmdb1 mdb md VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Nnmdb2 mdb dclkb VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Npmd1 mdx mdb VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Npmd2 md resetd mdx VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Nnmd1 md mdb VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Nnmd2 md resetd VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ latch, minimum size
Npqdb1 qdbx dclk VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ AOI pull-up
Npqdb2 qdbx md VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ AOI pull-up
Npqdb3 qdb qd qdbx VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ AOI pull-up
Nnqdb1 qdb dclk qdby VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ sets the flop, ends CHG
Nnqdb2 qdby md VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ sets the flop, ends CHG
Nnqdb3 qdb qd VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ hold only
Npqd1 qdx qdb VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ twin of the REF flop output
Npqd2 qd resetd qdx VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ twin of the REF flop output
Nnqd1 qd qdb VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ output pull-down
Nnqd2 qd resetd VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ clears the flop

* flop reset
* The DIV flop is cleared two stages after the REF flop, so CHG cannot glitch when DIV came first.
* Three inverters in the loop hold the reset until both latches have flipped.
Nprstn1 resetn qr VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ both flops set
Nprstn2 resetn qd VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ both flops set
Nnrstn1 resetn qr rstnx VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ both flops set
Nnrstn2 rstnx qd VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ both flops set
Nprst1 reseta resetn VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ reset delay
Nnrst1 reseta resetn VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ reset delay
Nprst2 resetb reseta VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ reset delay
Nnrst2 resetb reseta VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ reset delay
Nprst3 resetr resetb VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives four clear inputs
Nnrst3 resetr resetb VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives four clear inputs
Nprst4 resetc resetr VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ DIV clear lag
Nnrst4 resetc resetr VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ DIV clear lag
Nprst5 resetd resetc VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the DIV flop clear inputs
Nnrst5 resetd resetc VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the DIV flop clear inputs

* phase delay line
Npline1 line1 rclk VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ low output resistance next to the 20k line resistor
Nnline1 line1 rclk VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ low output resistance next to the 20k line resistor
Rline1 line1 slow1 {20k*rscale}
Cline1 slow1 VSS {5f*cscale}
Nprston rston slow1 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage, drives the next RC
Nnrston rston slow1 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage, drives the next RC
Rline2 rston slow2 {20k*rscale}
Cline2 slow2 VSS {10f*cscale}
Npchgend chgendb slow2 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage, drives the next RC
Nnchgend chgendb slow2 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage, drives the next RC
Rline3 chgendb slow3 {20k*rscale}
Cline3 slow3 VSS {1f*cscale}
Npdvcon dvcon slow3 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage, drives the next RC
Nndvcon dvcon slow3 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage, drives the next RC
Rline4 dvcon slow4 {20k*rscale}
Cline4 slow4 VSS {4f*cscale}
Npshron shronb slow4 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage, drives the next RC
Nnshron shronb slow4 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage, drives the next RC
Rline5 shronb slow5 {20k*rscale}
Cline5 slow5 VSS {12f*cscale}
Nprstoff rstoff slow5 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage
Nnrstoff rstoff slow5 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ line stage
Nprstoffb rstoffb rstoff VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the last RC and the RST gate
Nnrstoffb rstoffb rstoff VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the last RC and the RST gate
Rline6 rstoffb slow6 {20k*rscale}
Cline6 slow6 VSS {2f*cscale}
Npshroff shroff slow6 VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ last line stage
Nnshroff shroff slow6 VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ last line stage

* CHG window
* CHG also needs the REF window (rclk high, timeout not reached), so a missing DIV edge ends it before DVC.
Npwin1 windown rclk VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ timeout edge only
Npwin2 windown chgendb VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ timeout edge only
Nnwin1 windown rclk winx VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ timeout edge only
Nnwin2 winx chgendb VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ timeout edge only
Npflop1 flopn qr VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ window start and end go through this gate
Npflop2 flopn qdb VDD VDD pmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ window start and end go through this gate
Nnflop1 flopn qr flopx VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ window start and end go through this gate
Nnflop2 flopx qdb VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ window start and end go through this gate
Npchg1 chgx flopn VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the chgsrc input inverter
Npchg2 CHG windown chgx VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the chgsrc input inverter
Nnchg1 CHG flopn VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends CHG
Nnchg2 CHG windown VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends CHG on timeout

* output drivers
Npdvc1 dvcb dvcon VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ predriver
Nndvc1 dvcb dvcon VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ predriver
Npdvc2 DVC dvcb VDD VDD pmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ 5 fF of cdac inputs
Nndvc2 DVC dvcb VSS VSS nmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ 5 fF of cdac inputs
Npshr1 shrx shronb VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up into 5 fF
Npshr2 SHR shroff shrx VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up into 5 fF
Nnshr1 SHR shronb VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 5 fF of cdac inputs
Nnshr2 SHR shroff VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 5 fF of cdac inputs
Nprst6 rstx rston VDD VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up into 5 fF
Nprst7 RST rstoffb rstx VDD pmos_rvt nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up into 5 fF
Nnrst6 RST rston VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 5 fF of cdac inputs
Nnrst7 RST rstoffb VSS VSS nmos_rvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 5 fF of cdac inputs
Npcmp CMP rclk VDD VDD pmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ StrongARM clock devices, about 3 fF
Nncmp CMP rclk VSS VSS nmos_rvt nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07 $ StrongARM clock devices, about 3 fF
Npclkref CLKREF rclkb VDD VDD pmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 1 fF bridge load
Nnclkref CLKREF rclkb VSS VSS nmos_rvt nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 $ 1 fF bridge load

* wire load
Crefb refb VSS {cwire}
Cdivb divb VSS {cwire}
Ccalb calb VSS {cwire}
Ccalt calt VSS {cwire}
Crmux rmux VSS {cwire}
Crmuxa rmuxa VSS {cwire}
Crmuxb rmuxb VSS {cwire}
Crmuxc rmuxc VSS {cwire}
Crmuxd rmuxd VSS {cwire}
Cdmux dmux VSS {cwire}
Cdmuxa dmuxa VSS {cwire}
Cdmuxb dmuxb VSS {cwire}
Cdmuxc dmuxc VSS {cwire}
Cdmuxd dmuxd VSS {cwire}
Cdummya dummya VSS {cwire}
Cdummyb dummyb VSS {cwire}
Cdummyc dummyc VSS {cwire}
Cdummyd dummyd VSS {cwire}
Crbar rbar VSS {cwire}
Crclk rclk VSS {cwire}
Crclkb rclkb VSS {cwire}
Cdbar dbar VSS {cwire}
Cdslow dslow VSS {cwire}
Cdclk dclk VSS {cwire}
Cdclkb dclkb VSS {cwire}
Cmr mr VSS {cwire}
Cmrb mrb VSS {cwire}
Cmrbx mrbx VSS {cwire}
Cmrx mrx VSS {cwire}
Cqr qr VSS {cwire}
Cqrb qrb VSS {cwire}
Cqrbx qrbx VSS {cwire}
Cqrby qrby VSS {cwire}
Cqrx qrx VSS {cwire}
Cmd md VSS {cwire}
Cmdb mdb VSS {cwire}
Cmdbx mdbx VSS {cwire}
Cmdx mdx VSS {cwire}
Cqd qd VSS {cwire}
Cqdb qdb VSS {cwire}
Cqdbx qdbx VSS {cwire}
Cqdby qdby VSS {cwire}
Cqdx qdx VSS {cwire}
Cresetn resetn VSS {cwire}
Crstnx rstnx VSS {cwire}
Creseta reseta VSS {cwire}
Cresetb resetb VSS {cwire}
Cresetr resetr VSS {cwire}
Cresetc resetc VSS {cwire}
Cresetd resetd VSS {cwire}
Cline1w line1 VSS {cwire}
Cslow1 slow1 VSS {cwire}
Crston rston VSS {cwire}
Cslow2 slow2 VSS {cwire}
Cchgendb chgendb VSS {cwire}
Cslow3 slow3 VSS {cwire}
Cdvcon dvcon VSS {cwire}
Cslow4 slow4 VSS {cwire}
Cshronb shronb VSS {cwire}
Cslow5 slow5 VSS {cwire}
Cshroff shroff VSS {cwire}
Crstoff rstoff VSS {cwire}
Crstoffb rstoffb VSS {cwire}
Cslow6 slow6 VSS {cwire}
Cwindown windown VSS {cwire}
Cwinx winx VSS {cwire}
Cflopn flopn VSS {cwire}
Cflopx flopx VSS {cwire}
Cchgx chgx VSS {cwire}
Cdvcb dvcb VSS {cwire}
Cshrx shrx VSS {cwire}
Crstx rstx VSS {cwire}
Cclkref CLKREF VSS {cwire}
Cchg CHG VSS {cwire}
Cdvc DVC VSS {cwire}
Cshr SHR VSS {cwire}
Ccmp CMP VSS {cwire}
Crst RST VSS {cwire}
.ends pulsegen
