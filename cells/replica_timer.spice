* replica_timer: dummy row and replica bitline that time the read
.subckt replica_timer wl_enable trip dummy_wl vdd vss

* dummy row
* The address inputs of the row gate are tied high, so the dummy row fires with every access.
xgate wl_enable vdd vdd vss vss vdd vdd dummy_select_n sky130_fd_sc_hd__nand3_1
xdriver dummy_select_n dummy_wl vdd vss wordline_driver

* replica cells pulling the replica bitline, each holding a zero
xpull0 replica_bl dummy_wl vdd pull0 vdd vss bitcell_half
xpull1 replica_bl dummy_wl vdd pull1 vdd vss bitcell_half
xpull2 replica_bl dummy_wl vdd pull2 vdd vss bitcell_half
xpull3 replica_bl dummy_wl vdd pull3 vdd vss bitcell_half
xpull4 replica_bl dummy_wl vdd pull4 vdd vss bitcell_half
xpull5 replica_bl dummy_wl vdd pull5 vdd vss bitcell_half

* idle replica cells, wordline off, zero stored for worst leakage
xidle0 replica_bl vss vdd idle0 vdd vss bitcell_half
xidle1 replica_bl vss vdd idle1 vdd vss bitcell_half
xidle2 replica_bl vss vdd idle2 vdd vss bitcell_half
xidle3 replica_bl vss vdd idle3 vdd vss bitcell_half
xidle4 replica_bl vss vdd idle4 vdd vss bitcell_half
xidle5 replica_bl vss vdd idle5 vdd vss bitcell_half
xidle6 replica_bl vss vdd idle6 vdd vss bitcell_half
xidle7 replica_bl vss vdd idle7 vdd vss bitcell_half
xidle8 replica_bl vss vdd idle8 vdd vss bitcell_half
xidle9 replica_bl vss vdd idle9 vdd vss bitcell_half

* rest of the dummy row load
* A real row has one conducting and one blocked access device per cell. The conducting ones
* here have the bitline side on vss, so they draw no current while dummy_wl is high.
xon0 vss dummy_wl vdd on0 vdd vss bitcell_half
xon1 vss dummy_wl vdd on1 vdd vss bitcell_half
xon2 vss dummy_wl vdd on2 vdd vss bitcell_half
xon3 vss dummy_wl vdd on3 vdd vss bitcell_half
xon4 vss dummy_wl vdd on4 vdd vss bitcell_half
xon5 vss dummy_wl vdd on5 vdd vss bitcell_half
xon6 vss dummy_wl vdd on6 vdd vss bitcell_half
xon7 vss dummy_wl vdd on7 vdd vss bitcell_half
xon8 vss dummy_wl vdd on8 vdd vss bitcell_half
xon9 vss dummy_wl vdd on9 vdd vss bitcell_half
xoff0 vdd dummy_wl vss off0 vdd vss bitcell_half
xoff1 vdd dummy_wl vss off1 vdd vss bitcell_half
xoff2 vdd dummy_wl vss off2 vdd vss bitcell_half
xoff3 vdd dummy_wl vss off3 vdd vss bitcell_half
xoff4 vdd dummy_wl vss off4 vdd vss bitcell_half
xoff5 vdd dummy_wl vss off5 vdd vss bitcell_half
xoff6 vdd dummy_wl vss off6 vdd vss bitcell_half
xoff7 vdd dummy_wl vss off7 vdd vss bitcell_half
xoff8 vdd dummy_wl vss off8 vdd vss bitcell_half
xoff9 vdd dummy_wl vss off9 vdd vss bitcell_half
xoff10 vdd dummy_wl vss off10 vdd vss bitcell_half
xoff11 vdd dummy_wl vss off11 vdd vss bitcell_half
xoff12 vdd dummy_wl vss off12 vdd vss bitcell_half
xoff13 vdd dummy_wl vss off13 vdd vss bitcell_half
xoff14 vdd dummy_wl vss off14 vdd vss bitcell_half
xoff15 vdd dummy_wl vss off15 vdd vss bitcell_half

* replica precharge, off while dummy_wl is high
* restores the replica bitline within 0.5 ns of dummy_wl falling at ss_cold; on in standby, so minimum length
xprecharge replica_bl dummy_wl vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* trip gate
* strong pull-up against a minimum pull-down raises the threshold so trip rises early; l=0.2 for standby leakage
xtrip_p trip replica_bl vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.2 ad=0.609 as=0.609 pd=4.78 ps=4.78
* minimum, it only returns trip low after the replica bitline is restored
xtrip_n trip replica_bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire as on the drawn column's bitline (14.5 fF on bl, make wire-loads at tt)
cwire replica_bl vss 14.5f
* wire as on a drawn row's wordline (1.40 fF a column, make wire-loads at tt), 16 columns
cwire_dummy dummy_wl vss 22.4f
* junctions of a real column's periphery on bl that the replica lacks (equaliser, write
* driver, sense isolation: about 1.6 um^2 and 13 um of drain), estimated
cperiphery replica_bl vss 3f
.ends replica_timer
