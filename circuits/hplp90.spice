* hplp90 switch core

.subckt hplp90 xin_p xin_n xout_p xout_n y_p y_n g_hp g_lp body vdd vss
+ pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n

* series switches, on in LP
* 480 um keeps Ron near 1.6 ohm at tt, about 0.5 dB for the four in series in LP
* 40 um fingers keep the extracted device count low for the long transients
xss1_p xin_p gs1_p t_p pw1_p sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xss2_p t_p gs2_p xout_p pw2_p sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xss1_n xin_n gs1_n t_n pw1_n sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xss2_n t_n gs2_n xout_n pw2_n sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54

* shunt stack, on in HP
* two in series halve the off-state swing per device; 240 um each sets 6 ohm in the shunt arm
xsp1_p t_p gp1_p m_p pw3_p sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=6 ad=39.6 as=51.2 pd=241.98 ps=322.56
xsp2_p m_p gp2_p y_p pw4_p sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=6 ad=39.6 as=51.2 pd=241.98 ps=322.56
xsp1_n t_n gp1_n m_n pw3_n sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=6 ad=39.6 as=51.2 pd=241.98 ps=322.56
xsp2_n m_n gp2_n y_n pw4_n sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=6 ad=39.6 as=51.2 pd=241.98 ps=322.56

* network capacitors, net of the switch off-state capacitance
* Sides come from make sizing, which solves them with the switch and well capacitance in place.
* Every bottom plate (second node) sits on T, so its substrate coupling adds to the T node alone.
xcs1_p xin_p t_p sky130_fd_pr__cap_mim_m3_1 w=23.67 l=23.67
xcs2_p xout_p t_p sky130_fd_pr__cap_mim_m3_1 w=23.67 l=23.67
xcp_p y_p t_p sky130_fd_pr__cap_mim_m3_1 w=12.78 l=12.78
xcs1_n xin_n t_n sky130_fd_pr__cap_mim_m3_1 w=23.67 l=23.67
xcs2_n xout_n t_n sky130_fd_pr__cap_mim_m3_1 w=23.67 l=23.67
xcp_n y_n t_n sky130_fd_pr__cap_mim_m3_1 w=12.78 l=12.78

* gate feeds
* 40 kohm is over 250 times the reactance of a series gate (0.42 pF off, 0.73 pF on) at 2.44 GHz,
* and Rg Cg stays under 30 ns
xrgs1_p g_lp gs1_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgs2_p g_lp gs2_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgp1_p g_hp gp1_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgp2_p g_hp gp2_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgs1_n g_lp gs1_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgs2_n g_lp gs2_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgp1_n g_hp gp1_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgp2_n g_hp gp2_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1

* body feeds
* 40 kohm lets each p-well follow its channel at RF
xrb1_p body pw1_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrb2_p body pw2_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrb3_p body pw3_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrb4_p body pw4_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrb1_n body pw1_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrb2_n body pw2_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrb3_n body pw3_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrb4_n body pw4_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1

* bleeds
* 20 kohm gives every RF node a DC path to vss in both states for under 0.1 dB
xrbx1_p xin_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbt_p t_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbx2_p xout_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbx1_n xin_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbt_n t_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbx2_n xout_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6

* mid-node bleeds
* The node between the two devices of a shunt stack has no other DC path, and in the off state RF
* pumps it negative until its p-well junctions conduct.
xrbm_p m_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbm_n m_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6

* deep n-well feeds
* 100 kohm keeps each deep n-well floating at RF, so the well diodes stay in series
xrdnw_p vdd dnw_p vss sky130_fd_pr__res_high_po w=0.35 l=107.3
xrdnw_n vdd dnw_n vss sky130_fd_pr__res_high_po w=0.35 l=107.3

.ends hplp90
