v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linamp follower tracking the shaped 20 MHz multitone envelope of tests/cases/envelope/envelope.pwl} -400 -120 0 0 0.4 0.4 {}
T {envelope from the PWL file onto INP} -280 180 0 0 0.3 0.3 {}
C {linamp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 20 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {vsource.sym} -400 300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 330 0 0 {name=l7 sig_type=std_logic lab=0}
C {code_shown.sym} -280 220 0 0 {name=source only_toplevel=false value="* ngspice 45 does not read PWL file=, so the XSPICE filesource drives INP. It gives 0 V
* from the file's last time on, so the run stops short of the closing sample.
ain %v([INP]) envelope_file
.model envelope_file filesource (file=\\"$ROOT/tests/cases/envelope/envelope.pwl\\" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)"}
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

* One period of 3.2 us, less the last 10 ns
tran 0.1n 3190n 0 0.1n
linearize v(out) v(inp)
wrdata envelope.txt v(out) v(inp)
.endc"}
