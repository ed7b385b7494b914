#----------------------------------------------------------------------
# strongarm_sa_weak_reset.toml   first cut with a weak lp/ln reset
#----------------------------------------------------------------------
# The first cut without its p/q switches and with 0.42 um lp/ln
# switches, the point of finding T1 that the sizer must refuse.

cell = "strongarm_sa"

[topology]
pq_precharge = false

[tail]
model = "nfet_01v8"
w     = 1.0
l     = 0.15
nf    = 1

[input]
model = "nfet_01v8"
w     = 3.0
l     = 0.3
nf    = 4

[latch_n]
model = "nfet_01v8"
w     = 3.0
l     = 0.15
nf    = 2

[latch_p]
model = "pfet_01v8"
w     = 0.5
l     = 0.15
nf    = 1

[precharge]
model = "pfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[inverter_p]
model = "pfet_01v8"
w     = 2.0
l     = 0.15
nf    = 2

[inverter_n]
model = "nfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1
