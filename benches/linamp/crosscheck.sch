v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linamp follower at 0.9 V: Tian's double injection, closed-loop AC and a 20 mV step in one deck} -400 -120 0 0 0.4 0.4 {}
C {linamp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 80 20 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {vsource.sym} -400 300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 330 0 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} -280 300 0 0 {name=Vin value="DC 0.9 AC 0 PWL(0 0.89 20n 0.89 20.01n 0.91)" savecurrent=false}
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
C {vsource.sym} 400 300 0 0 {name=Vprobe value="DC 0 AC 1" savecurrent=false}
C {lab_pin.sym} 400 270 0 1 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 330 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {isource.sym} 520 300 0 0 {name=Iprobe value="DC 0 AC 0"}
C {lab_pin.sym} 520 270 0 1 {name=l18 sig_type=std_logic lab=0}
C {lab_pin.sym} 520 330 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {code_shown.sym} -400 450 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9

* Loop gain, as the tian bench
op
let out_0p9 = v(out)
print out_0p9
ac dec 40 100 10e9
let vy = v(inn)
set injected = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 10e9
let loop = 1 / (\{$injected\}.vy - i(vprobe)) - 1
let mag = db(loop)
let phase = 180 / pi * cph(loop)
wrdata loop_0p9.txt mag phase

* Closed loop, driven from INP with the probe at rest
alter @iprobe[acmag] = 0
alter @vin[acmag] = 1
ac dec 40 100 10e9
let mag = db(v(out))
let phase = 180 / pi * cph(v(out))
wrdata closed_0p9.txt mag phase

* Small step
option reltol=1e-5
tran 0.01n 320n 0 0.01n
wrdata small_step.txt v(out)
.endc"}
