v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linamp reference current after supply ramps of 1 us and 100 us and after a release from the dead state} -400 -120 0 0 0.4 0.4 {}
T {replica of the reference ladder, driven at X} 400 180 0 0 0.3 0.3 {}
T {holds the reference dead until the release} 400 520 0 0 0.3 0.3 {}
C {linamp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 20 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {vsource.sym} -400 300 0 0 {name=Vdd value="DC \{vdd\} PWL(0 0 1e-6 \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 330 0 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} -280 300 0 0 {name=Vin value=0.9 savecurrent=false}
C {lab_pin.sym} -280 270 0 0 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} -280 330 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -160 300 0 0 {name=Vmid value=0.9 savecurrent=false}
C {lab_pin.sym} -160 270 0 0 {name=l10 sig_type=std_logic lab=MID}
C {lab_pin.sym} -160 330 0 0 {name=l11 sig_type=std_logic lab=0}
C {res.sym} 160 300 0 0 {name=Rload value=200 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 160 270 0 1 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 160 330 0 1 {name=l13 sig_type=std_logic lab=MID}
C {capa.sym} 280 300 0 0 {name=Cload m=1 value=10p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 270 0 1 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 330 0 1 {name=l15 sig_type=std_logic lab=0}
C {vcvs.sym} 440 300 0 0 {name=Ecopy value=1}
C {lab_pin.sym} 440 270 0 1 {name=l16 sig_type=std_logic lab=COPY}
C {lab_pin.sym} 440 330 0 1 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 280 0 0 {name=l18 sig_type=std_logic lab=xdut.x}
C {lab_pin.sym} 400 320 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} 560 300 0 0 {name=Vsense value=0 savecurrent=false}
C {lab_pin.sym} 560 270 0 1 {name=l20 sig_type=std_logic lab=COPY}
C {lab_pin.sym} 560 330 0 1 {name=l21 sig_type=std_logic lab=RT0}
C {sky130_fd_pr/res_high_po_0p69.sym} 680 300 0 0 {name=R1 L=40.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 680 270 0 1 {name=l22 sig_type=std_logic lab=RT0}
C {lab_pin.sym} 680 330 0 1 {name=l23 sig_type=std_logic lab=RT1}
C {lab_pin.sym} 660 300 0 0 {name=l24 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 0 0 {name=R2 L=40.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 1 {name=l25 sig_type=std_logic lab=RT1}
C {lab_pin.sym} 800 330 0 1 {name=l26 sig_type=std_logic lab=RT2}
C {lab_pin.sym} 780 300 0 0 {name=l27 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 300 0 0 {name=R3 L=40.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 920 270 0 1 {name=l28 sig_type=std_logic lab=RT2}
C {lab_pin.sym} 920 330 0 1 {name=l29 sig_type=std_logic lab=RT3}
C {lab_pin.sym} 900 300 0 0 {name=l30 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 300 0 0 {name=R4 L=40.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 270 0 1 {name=l31 sig_type=std_logic lab=RT3}
C {lab_pin.sym} 1040 330 0 1 {name=l32 sig_type=std_logic lab=0}
C {lab_pin.sym} 1020 300 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} 440 640 0 0 {name=Vhold value=0 savecurrent=false}
C {lab_pin.sym} 440 610 0 1 {name=l34 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 440 670 0 1 {name=l35 sig_type=std_logic lab=0}
C {switch_ngspice.sym} 600 640 0 0 {name=Svbp model=hold_switch
device_model=".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"}
C {lab_pin.sym} 600 610 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 670 0 1 {name=l37 sig_type=std_logic lab=xdut.vbp}
C {lab_pin.sym} 560 640 0 0 {name=l38 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 560 660 0 0 {name=l39 sig_type=std_logic lab=0}
C {switch_ngspice.sym} 760 640 0 0 {name=Sna model=hold_switch}
C {lab_pin.sym} 760 610 0 1 {name=l40 sig_type=std_logic lab=xdut.na}
C {lab_pin.sym} 760 670 0 1 {name=l41 sig_type=std_logic lab=0}
C {lab_pin.sym} 720 640 0 0 {name=l42 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 720 660 0 0 {name=l43 sig_type=std_logic lab=0}
C {switch_ngspice.sym} 920 640 0 0 {name=Sx model=hold_switch}
C {lab_pin.sym} 920 610 0 1 {name=l44 sig_type=std_logic lab=xdut.x}
C {lab_pin.sym} 920 670 0 1 {name=l45 sig_type=std_logic lab=0}
C {lab_pin.sym} 880 640 0 0 {name=l46 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 880 660 0 0 {name=l47 sig_type=std_logic lab=0}
C {switch_ngspice.sym} 1080 640 0 0 {name=Svbn model=hold_switch}
C {lab_pin.sym} 1080 610 0 1 {name=l48 sig_type=std_logic lab=xdut.vbn}
C {lab_pin.sym} 1080 670 0 1 {name=l49 sig_type=std_logic lab=0}
C {lab_pin.sym} 1040 640 0 0 {name=l50 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1040 660 0 0 {name=l51 sig_type=std_logic lab=0}
C {code_shown.sym} -400 450 0 0 {name=control only_toplevel=false value="* The nodeset keeps the operating point off the reference's zero-current state
.nodeset v(xdut.x)=0.9 v(xdut.na)=1.5 v(xdut.vbp)=1.2 v(xdut.vbn)=0.7
.control
set num_threads=1
option numdgt=7

* Operating point
op
let ref_op_ua = i(vsense) * 1e6
print ref_op_ua
let supply_v = v(vdd)
set supply = $&supply_v

* Ramp of 1 us
tran 10n 2u
let ref_ua = i(vsense) * 1e6
meas tran ref_ramp_1us_ua find ref_ua at=2e-6

* Ramp of 100 us
alter @vdd[pwl] = [ 0 0 100e-6 $supply ]
tran 100n 101u
let ref_ua = i(vsense) * 1e6
meas tran ref_ramp_100us_ua find ref_ua at=101e-6

* Release: the switches hold the reference dead at full supply and open from 1 us to 1.001 us
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vhold[pwl] = [ 0 1 1e-6 1 1.001e-6 0 ]
tran 10n 2.001u
let ref_ua = i(vsense) * 1e6
meas tran ref_held_ua find ref_ua at=1e-6
meas tran ref_release_ua find ref_ua at=2.001e-6
.endc"}
