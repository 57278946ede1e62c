* Double-tail comparator with a reference pair and NAND SR latch

.subckt comparator vdd vss inp inn refp refn clk out

* input and reference pairs
* LVT so the 0.69 V taps still conduct at ss_cold, 10 um2 each for 1.7 mV sigma
xm1 dl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm3 dl refn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2 dr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm4 dr refp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* first-stage tail
* long, to keep the pairs' overdrive and channel charge low
xm0 tail tail_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first-stage load
* 45 fF slows the drains to about 0.1 V/ns. Their fall couples into the gates, and v2 can
* follow that slower edge through its own source resistance.
xcdl dl vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xcdr dr vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* first-stage precharge, minimum size
* The drains are released about 15 ns after the tail turns on. The pairs' channel charge, which
* pulls v2 and the taps down, then has time to recover before the first stage integrates.
* Once the SR latch is set, the tail turns off and the drains are precharged again, so that
* charge comes back within a few ns instead of at the end of phi1. The ladder's taps recover
* too slowly (over 100 ns) to forget it by the next decision otherwise.
xm5 dl armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 dr armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch
* l = 0.3 for matching, since the first stage's gain divides its offset, and twice the input
* pmos, so the losing side is held below the set and reset thresholds
xm7 ol or vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm8 or ol vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* latch inputs
* LVT pmos turn on while the first stage's drains are still near 1 V at ss_cold, so the latch
* decides before the pairs reach triode, where their channel charge would jump.
xm11 ol dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm12 or dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch reset, minimum size
xm9 ol armed_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10 or armed_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock inverter
xm14 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm15 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release delay
* About 15 ns at tt (70 kOhm of poly into 150 fF), four time constants of the v2 source.
* The long inverter limits crowbar current on the slow edge.
xrdelay clkb slow vss sky130_fd_pr__res_high_po w=0.35 l=75
xcdelay slow vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xm30 release slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm31 release slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm32 release_bar release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm33 release_bar release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* arming
* armed = clk and release and not done, tail_enable = clk and not done
xm34 armed clkb arm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm35 arm1 release_bar arm2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm36 arm2 done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm37 armed clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm38 armed release_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm39 armed done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm40 armed_bar armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm41 armed_bar armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm42 tail_enable clkb enable1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm43 enable1 done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm44 tail_enable clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm45 tail_enable done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* done flag
* decided = ol or or, held in a NOR latch that clears while clk is low. The two slow inverters
* keep the set or reset pulse on for over 1 ns, so the SR latch is set before the reset.
xm46 decided setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm47 decided resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm48 decided setb decided1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm49 decided1 resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm58 decided_bar decided vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm59 decided_bar decided vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm60 decided_late decided_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm61 decided_late decided_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm50 done clkb done1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm51 done1 done_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm52 done clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm53 done done_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm54 done_bar decided_late done2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm55 done2 done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm56 done_bar decided_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm57 done_bar done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set and reset buffers
* The SR latch loads ol and or through inverters, so its state leaves no offset behind.
* Their threshold sits near 1.1 V (weak nmos), above the common level where both outputs rise
* together before the latch separates them.
xm16 setb ol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm17 setb ol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm18 resetb or vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm19 resetb or vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND SR latch, minimum size
xm20 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm21 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm22 q setb sq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm23 sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm24 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm25 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm26 qb resetb sqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm27 sqb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xm28 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm29 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cwdl dl vss 2f
cwdr dr vss 2f
cwtail tail vss 2f
cwol ol vss 2f
cwor or vss 2f
cwclkb clkb vss 1f
cwsetb setb vss 1f
cwresetb resetb vss 1f
cwq q vss 1f
cwqb qb vss 1f
cwout out vss 1f
cwslow slow vss 1f
cwrelease release vss 1f
cwrelease_bar release_bar vss 1f
cwarmed armed vss 2f
cwarmed_bar armed_bar vss 1f
cwtail_enable tail_enable vss 1f
cwdecided decided vss 1f
cwdone done vss 2f
cwdone_bar done_bar vss 1f
cwdecided_bar decided_bar vss 1f
cwdecided_late decided_late vss 1f
.ends comparator
