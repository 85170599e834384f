* Made-up npn13G2 model card whose rth is 3000 K/W at four emitters and rises as 1/Nx.

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1

Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1

.model npn13G2_NX_vbic npn
+ level = 9
* thermal network
+ cth = '1.00E-12*(Nx*0.25)'
+ rth = '1*selft*3.00E+03*(4/Nx)**1'
+ ea = 1.056

Rt t 0 R = 1e9
.ends npn13G2

.subckt npn13G2_5t c b e bn t
.param Nx=1 dtemp=0
+selft=1

Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1

.model npn13G2_NX_vbic npn
+ level = 9
+ cth = '1.00E-12*(Nx*0.25)'
+ rth = '1*selft*3.00E+03*(4/Nx)**1'
+ ea = 1.056

Rt t 0 R = 1e9
.ends npn13G2_5t
