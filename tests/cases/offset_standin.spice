*----------------------------------------------------------------------
* offset_standin.spice   behavioural amplifier with a set trip point
*----------------------------------------------------------------------
* The decision flips where inp - inn crosses the global parameter trip.
* Only the offset search is under test here, so no kit model is loaded.

.subckt strongarm_sa clk inp inn outp outn vdd vss
Boutp outp vss V = (v(clk, vss) > v(vdd, vss) / 2 && v(inp, inn) > trip) ? v(vdd, vss) : 0
Boutn outn vss V = (v(clk, vss) > v(vdd, vss) / 2 && v(inp, inn) <= trip) ? v(vdd, vss) : 0
.ends

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
Bx X VGND V = v(A, VGND)
.ends
