* linamp, whole amplifier; the fields are filled from blocks/linamp/sizes.tcl

.subckt linamp vdd vss inp inn out

* Vgs/R reference: the core's VGS stands across the resistor, and the follower carries the
* resistor's current into the p diode
XRC na x vss vss @ref_core@
XRF vbp na x vss @ref_follower@
@ref_res@
XBD vbp vbp vdd vdd @bias_p_diode@
XBW na vbp vdd vdd @bias_p_copy@

* start-up: the kick pulls vbp down only while vbn is dead
XSU1 su vss vdd vdd @start_pullup@
XSU2 su vbn vss vss @start_sense@
XSU3 vbp su vss vss @start_kick@

* n bias and cascode gate voltages
XNF vbn vbp vdd vdd @bias_n_feed@
XND vbn vbn vss vss @bias_n_diode@
XCP1 vcp vcp vdd vdd @casc_p_gen@
XCP2 vcp vbn vss vss @casc_p_gen_sink@
XCN1 vcn vcn vss vss @casc_n_gen@
XCN2 vcn vbp vdd vdd @casc_n_gen_source@
@casc_n_cap@
XCT1 vct vct vdd vdd @tail_casc_gen@
XCT2 vct vbn vss vss @tail_casc_gen_sink@

* top summing source gate, from a reference under a cascode like the summing ones
XTR1 tr vbt vdd vdd @top_ref@
XTR2 vbt vcp tr tr @top_ref_casc@
XTR3 vbt vbn vss vss @top_ref_sink@

* gm control reference, decoupled against the switch's gate charge
@ref_ladder@
@ref_cap@

* class-AB bias loops
XLP1 lp lp vdd vdd @loop_p_out@
XLP2 vbp_ab vbp_ab lp lp @loop_p_ab@
XLP3 vbp_ab vbn vss vss @loop_p_sink@
XLN1 ln ln vss vss @loop_n_out@
XLN2 vbn_ab vbn_ab ln vss @loop_n_ab@
XLN3 vbn_ab vbt vdd vdd @loop_n_source@

* input pairs, cascoded p tail and gm control
XTP pc vbp vdd vdd @tail_p@
XTPC pt vct pc pc @tail_p_casc@
XIP1 br inp pt pt @input_p@
XIP2 bl inn pt pt @input_p@
XSW t0 vref pt pt @switch@
XGD t0 t0 vss vss @gm_diode@
XTN nt t0 vss vss @tail_n@
XIN1 fr inp nt vss @input_n@
XIN2 fl inn nt vss @input_n@

* top summing sources: a fixed part and half the steered n tail each
XTK tp t0 vss vss @track_n@
XTD tq tp vdd vdd @track_p_diode@
XTC tp vcp tq tq @track_p_casc@
XTS1 fl tp vdd vdd @track_p@
XTS2 fr tp vdd vdd @track_p@
XSS1 fl vbt vdd vdd @top_source@
XSS2 fr vbt vdd vdd @top_source@

* folded cascode: the left branch is the mirror's input, the right one drives the output gates
XPC1 ml vcp fl fl @casc_p@
XPC2 gp vcp fr fr @casc_p@
XNC1 ml vcn bl vss @casc_n@
XNC2 gn vcn br vss @casc_n@
XNM1 bl ml vss vss @mirror_n@
XNM2 br ml vss vss @mirror_n@

* class-AB pair and output devices
XAN gp vbn_ab gn vss @ab_n@
XAP gn vbp_ab gp gp @ab_p@
XOP out gp vdd vdd @out_p@
XON out gn vss vss @out_n@

* cascode Miller compensation onto the folding nodes, and the damper between the gates
@comp_top@
@comp_bottom@
@damper@
.ends
