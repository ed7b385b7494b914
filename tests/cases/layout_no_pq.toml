#----------------------------------------------------------------------
# layout_no_pq.toml   no p/q switches, widths off the 10 nm finger grid
#----------------------------------------------------------------------
# Input of the layout generator's range tests, written by hand.

cell = "strongarm_sa"

[topology]
pq_precharge = false

[tail]
model = "nfet_01v8"
w     = 1.13
l     = 0.15
nf    = 1

[input]
model = "nfet_01v8"
w     = 4.57
l     = 0.3
nf    = 2

[latch_n]
model = "nfet_01v8"
w     = 3.07
l     = 0.15
nf    = 1

[latch_p]
model = "pfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[precharge]
model = "pfet_01v8"
w     = 1.31
l     = 0.15
nf    = 1

[inverter_p]
model = "pfet_01v8"
w     = 2.29
l     = 0.15
nf    = 1

[inverter_n]
model = "nfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1
