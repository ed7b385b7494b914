#----------------------------------------------------------------------
# strongarm_sa_two_step.toml   two-step tail case of the energy split
#----------------------------------------------------------------------
# The two-step base, sizes/strongarm_sa.base_two_step.toml, with the
# input pair at 3.0 um.

cell = "strongarm_sa"

[topology]
pq_precharge = true
tail         = "two_step"

[tail]
model = "nfet_01v8"
w     = 0.6
l     = 0.15
nf    = 1

[input]
model = "nfet_01v8"
w     = 3.0
l     = 0.3
nf    = 2

[latch_n]
model = "nfet_01v8"
w     = 3.0
l     = 0.15
nf    = 1

[latch_p]
model = "pfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[precharge]
model = "pfet_01v8"
w     = 1.0
l     = 0.15
nf    = 1

[inverter_p]
model = "pfet_01v8"
w     = 2.0
l     = 0.15
nf    = 1

[inverter_n]
model = "nfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[precharge_pq]
model = "pfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[tail_strong]
model = "nfet_01v8"
w     = 1.5
l     = 0.15
nf    = 1

[delay_p1]
model = "pfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[delay_n1]
model = "nfet_01v8"
w     = 0.42
l     = 0.2
nf    = 1

[delay_p2]
model = "pfet_01v8"
w     = 0.42
l     = 0.2
nf    = 1

[delay_n2]
model = "nfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1
