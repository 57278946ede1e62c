* Switched-capacitor common-mode feedback for ota1 and ota2

.subckt cmfb vdd vss outp outn vcm vbcm cmfb phi1 phi1b phi2 phi2b

* sense capacitors, 150 fF each, top plate on cmfb
* They are large against the trim gates on the CMFB node, so the switches' channel charge moves
* the output common mode by a few millivolts (18 mV in phi1 at 50 fF).
xsense_p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xsense_n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* refresh capacitors, equal to the sense ones
xrefresh_p charge_p level_p sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xrefresh_n charge_n level_n sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* switches
* Small LVT transmission gates of our own rather than the integrator's tgate cell, whose
* channel charge on these capacitors moved the output common mode by 100 mV

* phi1: charge to vbcm and vcm
xn_charge_top_p charge_p phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; least channel charge, still settles 150 fF in a few ns
xp_charge_top_p charge_p phi1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; shortest LVT pfet, same width as the nfet
xn_charge_bot_p level_p phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_charge_bot_p level_p phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_charge_top_n charge_n phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_charge_top_n charge_n phi1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_charge_bot_n level_n phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_charge_bot_n level_n phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phi2: across the sense capacitors
xn_share_top_p charge_p phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_share_top_p charge_p phi2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_share_bot_p level_p phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_share_bot_p level_p phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_share_top_n charge_n phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_share_top_n charge_n phi2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_share_bot_n level_n phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_share_bot_n level_n phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
cwire1 cmfb vss 5f
cwire2 charge_p vss 3f
cwire3 charge_n vss 3f
cwire4 level_p vss 4f
cwire5 level_n vss 4f

.ends cmfb
