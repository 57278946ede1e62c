* Switched-capacitor common-mode feedback for ota1 and ota2

.subckt cmfb vdd vss outp outn vcm vbcm cmfb phi1 phi1b phi2 phi2b

* sense capacitors, 50 fF each, top plate on cmfb
xsense_p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsense_n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* refresh capacitors, equal to the sense ones so the output common mode halves its error every cycle
xrefresh_p charge_p level_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrefresh_n charge_n level_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* phi1: charge to vbcm and vcm
xcharge_top_p charge_p vbcm phi1 phi1b vdd vss tgate
xcharge_bot_p level_p vcm phi1 phi1b vdd vss tgate
xcharge_top_n charge_n vbcm phi1 phi1b vdd vss tgate
xcharge_bot_n level_n vcm phi1 phi1b vdd vss tgate

* phi2: across the sense capacitors
xshare_top_p charge_p cmfb phi2 phi2b vdd vss tgate
xshare_bot_p level_p outp phi2 phi2b vdd vss tgate
xshare_top_n charge_n cmfb phi2 phi2b vdd vss tgate
xshare_bot_n level_n outn phi2 phi2b vdd vss tgate

* wire estimates
cwire1 cmfb vss 5f
cwire2 charge_p vss 3f
cwire3 charge_n vss 3f
cwire4 level_p vss 4f
cwire5 level_n vss 4f

.ends cmfb
