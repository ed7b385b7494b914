#----------------------------------------------------------------------
# layout_largest.toml   every width at the sizer's upper bound
#----------------------------------------------------------------------
# Input of the layout generator's range tests, written by hand.

cell = "strongarm_sa"

[topology]
pq_precharge = true

[tail]
model = "nfet_01v8"
w     = 1.50
l     = 0.15
nf    = 1

[input]
model = "nfet_01v8"
w     = 6.00
l     = 0.3
nf    = 2

[latch_n]
model = "nfet_01v8"
w     = 4.00
l     = 0.15
nf    = 1

[latch_p]
model = "pfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[precharge]
model = "pfet_01v8"
w     = 2.00
l     = 0.15
nf    = 1

[precharge_pq]
model = "pfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[inverter_p]
model = "pfet_01v8"
w     = 3.00
l     = 0.15
nf    = 1

[inverter_n]
model = "nfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1
