* linamp subcircuits; the device fields are filled from blocks/linamp/sizes.tcl

.subckt linamp_bias vdd vss vbp vbn vcp vcn vref vbt
* constant-gm reference: the wide pfet's well sits on its own source
XBP1 vbp vbp vdd vdd @bias_p_diode@
XBP2 vbn vbp bs bs @bias_p_wide@
@bias_res@
XBN1 vbp vbn vss vss @bias_n_mirror@
XBN2 vbn vbn vss vss @bias_n_diode@
* start-up: the kick pulls vbp down only while vbn is dead
XSU1 su vss vdd vdd @start_pullup@
XSU2 su vbn vss vss @start_sense@
XSU3 vbp su vss vss @start_kick@
* gm control reference
@ref_ladder@
* cascode gate voltages
XCP1 vcp vcp vdd vdd @casc_p_gen@
XCP2 vcp vbn vss vss @casc_p_gen_sink@
XCN1 vcn vcn vss vss @casc_n_gen@
XCN2 vcn vbp vdd vdd @casc_n_gen_source@
* top summing source gate: the reference sits under a cascode like the summing ones, so that
* it sees their drop however little of it is left
XTR1 tr vbt vdd vdd @top_ref@
XTR2 vbt vcp tr tr @top_ref_casc@
XTR3 vbt vbn vss vss @top_ref_sink@
.ends

.subckt linamp_loops vdd vss vbt vbn vbp_ab vbn_ab
XLP1 lp lp vdd vdd @loop_p_out@
XLP2 vbp_ab vbp_ab lp lp @loop_p_ab@
XLP3 vbp_ab vbn vss vss @loop_p_sink@
XLN1 ln ln vss vss @loop_n_out@
XLN2 vbn_ab vbn_ab ln vss @loop_n_ab@
* the n loop's source has as little drop left as the top sources, so it hangs on their gate
XLN3 vbn_ab vbt vdd vdd @loop_n_source@
.ends

* Input pairs, gm control, tracking summing sources and the summing stage. The left branch
* runs lt_c to lt_f and ml_f to ml_c, and the right one ends on gp and gn, so a deck can
* put ammeters in each branch.
.subckt linamp_front vdd vss inp inn vbp vbn vcp vcn vref vbt vbp_ab vbn_ab gp gn lt_c lt_f ml_f ml_c
XTP pt vbp vdd vdd @tail_p@
XIP1 br inp pt pt @input_p@
XIP2 bl inn pt pt @input_p@
XSW t0 vref pt pt @switch@
XGD t0 t0 vss vss @gm_diode@
XTN nt t0 vss vss @tail_n@
XIN1 fr inp nt vss @input_n@
XIN2 fl inn nt vss @input_n@
XTK tp t0 vss vss @track_n@
XTD tq tp vdd vdd @track_p_diode@
XTC tp vcp tq tq @track_p_casc@
XTS1 fl tp vdd vdd @track_p@
XTS2 fr tp vdd vdd @track_p@
XSS1 fl vbt vdd vdd @top_source@
XSS2 fr vbt vdd vdd @top_source@
XPC1 lt_c vcp fl fl @casc_p@
XPC2 gp vcp fr fr @casc_p@
XFN lt_f vbn_ab ml_f vss @float_n@
XFP ml_f vbp_ab lt_f lt_f @float_p@
XNC1 ml_c vcn bl vss @casc_n@
XNC2 gn vcn br vss @casc_n@
XNM1 bl ml_c vss vss @mirror_n@
XNM2 br ml_c vss vss @mirror_n@
.ends

.subckt linamp_back vdd vss gp gn out vbp_ab vbn_ab
XAN gp vbn_ab gn vss @ab_n@
XAP gn vbp_ab gp gp @ab_p@
XOP out gp vdd vdd @out_p@
XON out gn vss vss @out_n@
.ends
