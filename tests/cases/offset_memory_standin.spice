*----------------------------------------------------------------------
* offset_memory_standin.spice   behavioural amplifier that remembers
*----------------------------------------------------------------------
* The decision flips where inp - inn crosses trip + memory * last, and
* last is +1 or -1 as the previous decision was outp or outn. A
* capacitor follows the decision while the enable is high and a second
* one holds it while the enable is low, so the evaluation in progress
* never moves its own trip point. No kit model is loaded.

.subckt strongarm_sa clk inp inn outp outn vdd vss
Bdecide decide vss V = v(inp, inn) > trip + memory * v(last, vss) ? 1 : -1
Boutp outp vss V = (v(clk, vss) > v(vdd, vss) / 2 && v(decide, vss) > 0) ? v(vdd, vss) : 0
Boutn outn vss V = (v(clk, vss) > v(vdd, vss) / 2 && v(decide, vss) <= 0) ? v(vdd, vss) : 0

* master while enabled, slave while precharged; the resistors only
* give both nodes a DC path
Bmaster vss master I = v(clk, vss) > v(vdd, vss) / 2 ? 10m * v(decide, master) : 0
Cmaster master vss 1p
Rmaster master vss 1g
Bslave vss last I = v(clk, vss) > v(vdd, vss) / 2 ? 0 : 10m * v(master, last)
Cslave last vss 1p
Rslave last vss 1g
.ends

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
Bx X VGND V = v(A, VGND)
.ends
