v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decision testbench of strongarm_sa: delay and energy of a decision after the opposite one} -400 -300 0 0 0.4 0.4 {}
C {../strongarm_sa.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 80 -20 0 1 {name=l4 lab=outp}
C {lab_pin.sym} 80 20 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 0 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l7 lab=0}
C {sky130_stdcells/clkbuf_4.sym} -300 -140 0 0 {name=xclk VGND=0 VNB=0 VPB=vbuf VPWR=vbuf prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 -140 0 0 {name=l8 lab=clk_in}
C {lab_pin.sym} -260 -140 0 1 {name=l9 lab=clk_drive}
C {vsource.sym} -500 200 0 0 {name=Vdut value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 170 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -500 230 0 0 {name=l11 lab=0}
C {vsource.sym} -400 200 0 0 {name=Vbuf value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l12 lab=vbuf}
C {lab_pin.sym} -400 230 0 0 {name=l13 lab=0}
C {vsource.sym} -300 200 0 0 {name=Vclk value="pulse(0 \{vdd\} \{t_dec_start\} \{t_edge\} \{t_edge\} \{t_high - t_edge\} \{t_period\})" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=l14 lab=clk_in}
C {lab_pin.sym} -300 230 0 0 {name=l15 lab=0}
C {vsource.sym} -200 200 0 0 {name=Vsense value=0 savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l16 lab=clk_drive}
C {lab_pin.sym} -200 230 0 0 {name=l17 lab=clk}
C {vsource.sym} -100 200 0 0 {name=Vinp value="pwl(0 \{vcm + vid / 2\} \{t_dec_flip\} \{vcm + vid / 2\} \{t_dec_flip + t_step\} \{vcm - vid / 2\} \{t_dec_flip + t_period\} \{vcm - vid / 2\} \{t_dec_flip + t_period + t_step\} \{vcm + vid / 2\})" savecurrent=false}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -100 230 0 0 {name=l19 lab=0}
C {vsource.sym} 0 200 0 0 {name=Vinn value="pwl(0 \{vcm - vid / 2\} \{t_dec_flip\} \{vcm - vid / 2\} \{t_dec_flip + t_step\} \{vcm + vid / 2\} \{t_dec_flip + t_period\} \{vcm + vid / 2\} \{t_dec_flip + t_period + t_step\} \{vcm - vid / 2\})" savecurrent=false}
C {lab_pin.sym} 0 170 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=0}
C {capa.sym} 200 200 0 0 {name=Coutp value="\{cload\}" m=1}
C {lab_pin.sym} 200 170 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 200 230 0 0 {name=l23 lab=0}
C {capa.sym} 300 200 0 0 {name=Coutn value="\{cload\}" m=1}
C {lab_pin.sym} 300 170 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 300 230 0 0 {name=l25 lab=0}
C {code_shown.sym} 400 -300 0 0 {name=control only_toplevel=false value="
.include conditions.spice
.param vdd=1.8
.param vid=0
.param vcm=\{vdd - vcm_below\}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the input flips sign in each precharge, so the third decision follows the opposite one
let n = 0
while n < dec_levels
  let n = n + 1
  let level = dec_level_\{$&n\}
  alterparam vid = $&level
  reset
  tran 5p $&t_dec_stop 0 10p
  wrdata decision_\{$&level\} v(clk) v(inp) v(inn) v(outp) v(outn) i(vdut) i(vsense)
end
.endc
"}
