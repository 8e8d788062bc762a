v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linamp follower: a 20 mV step around 0.9 V, a 1 V step and back, and 20 mV steps held at 0.42 V and 0.62 V, each run from its own operating point} -400 -120 0 0 0.4 0.4 {}
C {linamp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 20 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {vsource.sym} -400 300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 330 0 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} -280 300 0 0 {name=Vin value="PWL(0 0.89 20n 0.89 20.01n 0.91)" savecurrent=false}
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
C {code_shown.sym} -400 450 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9
option reltol=1e-5

* Small step around 0.9 V, as in the crosscheck bench
tran 0.01n 320n 0 0.01n
wrdata small_step.txt v(out)

* Large step, 0.4 V to 1.4 V and back
alter @vin[pwl] = [ 0 0.4 100n 0.4 101n 1.4 500n 1.4 501n 0.4 ]
tran 0.05n 900n 0 0.05n
wrdata large_step.txt v(out)

* Steps held at 0.42 V and at 0.62 V
alter @vin[pwl] = [ 0 0.4 100n 0.4 100.01n 0.42 700n 0.42 701n 0.6 1000n 0.6 1000.01n 0.62 ]
tran 0.05n 1600n 0 0.05n
wrdata held_steps.txt v(out)
.endc"}
