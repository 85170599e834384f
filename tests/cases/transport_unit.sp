transport current of one npn13G2 under a large collector swing

.lib cornerHBT.lib hbt_typ
.options method=gear
X1 c b 0 0 npn13G2 Nx=4
Vbase b 0 dc 0.86 sin(0.86 0.06 28e9)
Vcollector c 0 dc 1.5 sin(1.5 1.2 28e9 0 0 150)

.control
set num_threads=1
save @q.x1.qnpn13g2[ic] @q.x1.qnpn13g2[ie] @q.x1.qnpn13g2[qbe] @q.x1.qnpn13g2[qbc]
tran 0.25p 250p 0 0.25p
set filetype=binary
write transport.raw
.endc

.end
