v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset testbench of strongarm_sa: trip points of one mismatch sample after either decision} -400 -300 0 0 0.4 0.4 {}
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
C {vsource.sym} -300 200 0 0 {name=Vclk value="pulse(0 \{vdd\} \{t_off_start\} \{t_edge\} \{t_edge\} \{t_high - t_edge\} \{t_period\})" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=l14 lab=clk_in}
C {lab_pin.sym} -300 230 0 0 {name=l15 lab=0}
C {vsource.sym} -200 200 0 0 {name=Vsense value=0 savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l16 lab=clk_drive}
C {lab_pin.sym} -200 230 0 0 {name=l17 lab=clk}
C {vsource.sym} -100 200 0 0 {name=Vinp value="pwl(0 \{vcm + vpre / 2\} \{t_off_switch\} \{vcm + vpre / 2\} \{t_off_switch + t_step\} \{vcm + vid / 2\})" savecurrent=false}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -100 230 0 0 {name=l19 lab=0}
C {vsource.sym} 0 200 0 0 {name=Vinn value="pwl(0 \{vcm - vpre / 2\} \{t_off_switch\} \{vcm - vpre / 2\} \{t_off_switch + t_step\} \{vcm - vid / 2\})" savecurrent=false}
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
.param vpre=0.2
.param vcm=\{vdd - vcm_below\}
.control
set num_threads=1

* Each trial runs two periods: one at vpre, which conditions the latch
* and leaves the last decision behind, then the decision at vid, read
* at the end of the second evaluation. vpre is +200 mV for the first
* search and -200 mV for the second, on the same mismatch sample. A
* second conditioning period left every trip point of the extracted
* first cut unchanged at 0.01 mV (first-cut sizing note, section 8).

* search limits, V; the resolution of 0.1 mV allows for rounding
let span = 0.0128
let near = 0.0004
let widest = 1.6
let resolution = 0.000105

let first = 0
let second = 0
let beyond = 0
let failed = 0
let pass = 0
let transients = 0
foreach pre 0.2 -0.2
  alterparam vpre = $pre

  * The first search starts at 0 V with +-12.8 mV, about 1.4 times the
  * sigma that the sizer predicts. The second starts at the first trip
  * point with +-0.4 mV, because the two differ only by the history.
  let centre = 0
  let half = span
  if pass > 0
    let centre = first
    let half = near
  end

  * bracket: the centre, then half, doubled away from the centre
  * until the decision flips, up to the widest bracket
  let low = -widest
  let high = widest
  let level = centre
  let side = 0
  let state = 0
  let steps = 0
  while state = 0
    alterparam vid = $&level
    reset
    tran 5p $&t_off_stop 0 10p
    meas tran vp find v(outp) at=$&t_off_read
    meas tran vn find v(outn) at=$&t_off_read
    let steps = steps + 1
    let transients = transients + 1
    if vp > vn
      let high = level
      let towards = -1
    else
      let low = level
      let towards = 1
    end
    if steps = 1
      let side = towards
    end
    if towards <> side
      let state = 1
    end
    if state = 0
      if towards * level >= widest
        let state = 2
      end
      if steps > 16
        let state = 3
      end
    end
    if state = 0
      let level = centre + side * half
      let half = half * 2
      if abs(level) > widest
        let level = side * widest
      end
    end
  end

  * bisection to 0.1 mV
  if state = 1
    let steps = 0
    while high - low > resolution
      let level = (low + high) / 2
      alterparam vid = $&level
      reset
      tran 5p $&t_off_stop 0 10p
      meas tran vp find v(outp) at=$&t_off_read
      meas tran vn find v(outn) at=$&t_off_read
      let transients = transients + 1
      if vp > vn
        let high = level
      else
        let low = level
      end
      let steps = steps + 1
      if steps > 20
        let low = high
        let state = 4
      end
    end
  end

  let trip = (low + high) / 2
  if state = 2
    echo note: the trip point after $pre V lies beyond the widest bracket of 1.6 V
    let trip = side * widest
    if beyond = 0
      let beyond = side * 1600
    end
  end
  if state > 2
    echo error: the offset search after $pre V did not end
    let failed = 1
  end
  if pass = 0
    let first = trip
  else
    let second = trip
  end
  let pass = pass + 1
end

* A trip point beyond the widest bracket is printed as the offset, so
* that the row fails even where the other search found one.
if failed = 0
  let offset = (first + second) / 2 * 1000
  if beyond <> 0
    let offset = beyond
  end
  let history = (first - second) / 2 * 1000
  echo offset_mv = $&offset
  echo history_mv = $&history
  echo transients = $&transients
end
.endc
"}
