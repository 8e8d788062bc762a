v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linamp follower with its input swept from 0.3 V to 1.5 V: input Gm, pair headroom, output cascode branch} -400 -120 0 0 0.4 0.4 {}
C {linamp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 20 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {vsource.sym} -400 300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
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
C {code_shown.sym} -400 450 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7

* Probe the devices by their schematic paths; an extracted netlist renames them.
save all
save @m.xdut.xinput_p.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xinput_p.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
save @m.xdut.xinput_n.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xinput_n.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xdut.xinput_p.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xinput_p.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xtail_p.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xswitch.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xtail_p.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xtail_p.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xtail_p_casc.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xtail_p_casc.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xgm_mirror.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm_mirror.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcasc_n_right.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

dc vin 0.3 1.5 0.01

let gm_p_inp = @m.xdut.xinput_p.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_p_inn = @m.xdut.xinput_p.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_n_inp = @m.xdut.xinput_n.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_n_inn = @m.xdut.xinput_n.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let p_inp_id = @m.xdut.xinput_p.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let p_inn_id = @m.xdut.xinput_p.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let p_tail_id = @m.xdut.xtail_p.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let switch_id = @m.xdut.xswitch.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let p_tail_vds = @m.xdut.xtail_p.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]
let p_tail_vdsat = @m.xdut.xtail_p.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let p_casc_vds = @m.xdut.xtail_p_casc.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]
let p_casc_vdsat = @m.xdut.xtail_p_casc.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let n_tail_vds = @m.xdut.xgm_mirror.xm2.msky130_fd_pr__nfet_01v8[vds]
let n_tail_vdsat = @m.xdut.xgm_mirror.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let branch_id = @m.xdut.xcasc_n_right.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata icmr.txt v(out) gm_p_inp gm_p_inn gm_n_inp gm_n_inn p_inp_id p_inn_id p_tail_id switch_id p_tail_vds p_tail_vdsat p_casc_vds p_casc_vdsat n_tail_vds n_tail_vdsat branch_id
.endc"}
