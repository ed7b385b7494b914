*----------------------------------------------------------------------
* offset_standin.spice   behavioural amplifier with a set trip point
*----------------------------------------------------------------------
* The decision flips where inp - inn crosses the global parameter trip,
* moved by shift in the searches that the bench conditions at a
* positive input (its parameter vpre). Only the offset search is under
* test here, so no kit model is loaded.

.subckt strongarm_sa clk inp inn outp outn vdd vss
Boutp outp vss V = (v(clk, vss) > v(vdd, vss) / 2 && v(inp, inn) > trip + (vpre > 0 ? shift : 0)) ? v(vdd, vss) : 0
Boutn outn vss V = (v(clk, vss) > v(vdd, vss) / 2 && v(inp, inn) <= trip + (vpre > 0 ? shift : 0)) ? v(vdd, vss) : 0
.ends

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
Bx X VGND V = v(A, VGND)
.ends
