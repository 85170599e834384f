* The cells of bench stage
* route_apply_stage, extracted by Magic
.subckt route_apply_stage c_main b_main erf_main edc_main c_aux b_aux erf_aux edc_aux gnd
X0 edc_aux emitter___________________ gnd rppd l=0.5u w=5u b=0
X1 gnd b_main cap_cmim l=24u w=7u
X2 erf_aux emitter_______ cap_cmim l=24u w=14u
X3 erf_main emitter_______________ cap_cmim l=24u w=14u
X4 edc_main emitter_________________________ gnd rppd l=0.5u w=5u b=0
X5 edc_aux emitter_________ gnd rppd l=0.5u w=5u b=0
X6 edc_main emitter_ gnd rppd l=0.5u w=5u b=0
X7 gnd b_main cap_cmim l=24u w=7u
X8 edc_aux emitter_____________________ gnd rppd l=0.5u w=5u b=0
X9 erf_aux emitter______ cap_cmim l=24u w=14u
X10 erf_main emitter____ cap_cmim l=24u w=14u
X11 emitter____________________ edc_aux gnd rppd l=0.5u w=5u b=0
X12 gnd b_aux cap_cmim l=24u w=7u
X13 gnd b_aux cap_cmim l=24u w=7u
X14 emitter____ edc_main gnd rppd l=0.5u w=5u b=0
X15 gnd b_main cap_cmim l=24u w=7u
X16 erf_main emitter_____ cap_cmim l=24u w=14u
X17 gnd b_main cap_cmim l=24u w=7u
X18 erf_aux emitter____________ cap_cmim l=24u w=14u
X19 edc_main emitter_______________________ gnd rppd l=0.5u w=5u b=0
X20 emitter______________________ edc_main gnd rppd l=0.5u w=5u b=0
X21 gnd b_aux cap_cmim l=24u w=7u
X22 edc_aux emitter_______ gnd rppd l=0.5u w=5u b=0
X23 gnd b_aux cap_cmim l=24u w=7u
X24 emitter________________ edc_aux gnd rppd l=0.5u w=5u b=0
X25 erf_aux emitter___________ cap_cmim l=24u w=14u
X26 gnd b_aux cap_cmim l=24u w=7u
X27 gnd b_aux cap_cmim l=24u w=7u
X28 erf_aux emitter_________________ cap_cmim l=24u w=14u
X29 gnd b_aux cap_cmim l=24u w=7u
X30 erf_main emitter_________________________ cap_cmim l=24u w=14u
X31 gnd b_main cap_cmim l=24u w=7u
X32 erf_main emitter___ cap_cmim l=24u w=14u
X33 gnd b_main cap_cmim l=24u w=7u
X34 emitter______ edc_aux gnd rppd l=0.5u w=5u b=0
X35 erf_main emitter________________________ cap_cmim l=24u w=14u
X36 erf_main emitter______________ cap_cmim l=24u w=14u
X37 erf_aux emitter_____________ cap_cmim l=24u w=14u
X38 gnd b_aux cap_cmim l=24u w=7u
X39 erf_aux emitter__________ cap_cmim l=24u w=14u
X40 erf_main emitter______________________ cap_cmim l=24u w=14u
X41 edc_main emitter_____ gnd rppd l=0.5u w=5u b=0
X42 emitter__________________ edc_aux gnd rppd l=0.5u w=5u b=0
X43 edc_aux emitter_________________ gnd rppd l=0.5u w=5u b=0
X44 erf_aux emitter_____________________ cap_cmim l=24u w=14u
X45 gnd b_main cap_cmim l=24u w=7u
X46 erf_aux emitter________ cap_cmim l=24u w=14u
X47 emitter______________ edc_main gnd rppd l=0.5u w=5u b=0
X48 erf_aux emitter__________________ cap_cmim l=24u w=14u
X49 erf_main emitter__ cap_cmim l=24u w=14u
X50 gnd b_aux cap_cmim l=24u w=7u
X51 gnd b_aux cap_cmim l=24u w=7u
X52 gnd b_main cap_cmim l=24u w=7u
X53 gnd b_aux cap_cmim l=24u w=7u
X54 gnd b_main cap_cmim l=24u w=7u
X55 edc_main emitter_______________ gnd rppd l=0.5u w=5u b=0
X56 gnd b_main cap_cmim l=24u w=7u
X57 edc_aux emitter___________ gnd rppd l=0.5u w=5u b=0
X58 emitter__________ edc_aux gnd rppd l=0.5u w=5u b=0
X59 emitter________________________ edc_main gnd rppd l=0.5u w=5u b=0
X60 erf_aux emitter________________ cap_cmim l=24u w=14u
X61 emitter__ edc_main gnd rppd l=0.5u w=5u b=0
X62 edc_main emitter___ gnd rppd l=0.5u w=5u b=0
X63 erf_main emitter cap_cmim l=24u w=14u
X64 gnd b_main cap_cmim l=24u w=7u
X65 edc_aux emitter_____________ gnd rppd l=0.5u w=5u b=0
X66 erf_aux emitter____________________ cap_cmim l=24u w=14u
X67 erf_aux emitter___________________ cap_cmim l=24u w=14u
X68 gnd b_aux cap_cmim l=24u w=7u
X69 gnd b_aux cap_cmim l=24u w=7u
X70 gnd b_main cap_cmim l=24u w=7u
X71 emitter________ edc_aux gnd rppd l=0.5u w=5u b=0
X72 emitter____________ edc_aux gnd rppd l=0.5u w=5u b=0
X73 emitter edc_main gnd rppd l=0.5u w=5u b=0
X74 erf_aux emitter_________ cap_cmim l=24u w=14u
X75 gnd b_aux cap_cmim l=24u w=7u
X76 erf_main emitter_______________________ cap_cmim l=24u w=14u
X77 erf_main emitter_ cap_cmim l=24u w=14u
X78 c_aux b_aux emitter__________ gnd npn13g2 nx=2
X79 c_main b_main emitter______________ gnd npn13g2 nx=2
X80 c_aux b_aux emitter_____________ gnd npn13g2 nx=2
X81 c_aux b_aux emitter________________ gnd npn13g2 nx=2
X82 c_main b_main emitter________________________ gnd npn13g2 nx=2
X83 c_main b_main emitter__ gnd npn13g2 nx=2
X84 c_aux b_aux emitter____________ gnd npn13g2 nx=2
X85 c_main b_main emitter_______________________ gnd npn13g2 nx=2
X86 c_aux b_aux emitter_________ gnd npn13g2 nx=2
X87 c_aux b_aux emitter_______ gnd npn13g2 nx=2
X88 c_aux b_aux emitter____________________ gnd npn13g2 nx=2
X89 c_main b_main emitter gnd npn13g2 nx=2
X90 c_main b_main emitter_________________________ gnd npn13g2 nx=2
X91 c_aux b_aux emitter_____________________ gnd npn13g2 nx=2
X92 c_aux b_aux emitter___________________ gnd npn13g2 nx=2
X93 c_aux b_aux emitter__________________ gnd npn13g2 nx=2
X94 c_aux b_aux emitter________ gnd npn13g2 nx=2
X95 c_main b_main emitter_______________ gnd npn13g2 nx=2
X96 c_main b_main emitter_____ gnd npn13g2 nx=2
X97 c_aux b_aux emitter_________________ gnd npn13g2 nx=2
X98 c_main b_main emitter______________________ gnd npn13g2 nx=2
X99 c_aux b_aux emitter______ gnd npn13g2 nx=2
X100 c_main b_main emitter____ gnd npn13g2 nx=2
X101 c_aux b_aux emitter___________ gnd npn13g2 nx=2
X102 c_main b_main emitter___ gnd npn13g2 nx=2
X103 c_main b_main emitter_ gnd npn13g2 nx=2
Cw0 b_aux c_aux 1.29176e-15
Cw1 b_aux edc_aux 2.86821e-14
Cw2 b_aux emitter______ 4.18361e-15
Cw3 b_aux emitter_______ 4.18361e-15
Cw4 b_aux emitter________ 4.33364e-15
Cw5 b_aux emitter_________ 4.33364e-15
Cw6 b_aux emitter__________ 3.70249e-15
Cw7 b_aux emitter___________ 3.70249e-15
Cw8 b_aux emitter____________ 4.36996e-15
Cw9 b_aux emitter_____________ 4.36996e-15
Cw10 b_aux emitter________________ 4.39142e-15
Cw11 b_aux emitter_________________ 4.39142e-15
Cw12 b_aux emitter__________________ 4.41451e-15
Cw13 b_aux emitter___________________ 4.41451e-15
Cw14 b_aux emitter____________________ 3.79183e-15
Cw15 b_aux emitter_____________________ 3.79183e-15
Cw16 b_aux erf_aux 6.47238e-15
Cw17 b_aux gnd 7.54314e-14
Cw18 b_main c_main 1.10848e-15
Cw19 b_main edc_main 2.43172e-14
Cw20 b_main emitter 4.36996e-15
Cw21 b_main emitter_ 4.36996e-15
Cw22 b_main emitter__ 4.39142e-15
Cw23 b_main emitter___ 4.39142e-15
Cw24 b_main emitter____ 3.76772e-15
Cw25 b_main emitter_____ 3.76772e-15
Cw26 b_main emitter______________ 4.18361e-15
Cw27 b_main emitter_______________ 4.18361e-15
Cw28 b_main emitter______________________ 4.33364e-15
Cw29 b_main emitter_______________________ 4.33364e-15
Cw30 b_main emitter________________________ 3.70249e-15
Cw31 b_main emitter_________________________ 3.70249e-15
Cw32 b_main erf_main 5.4119e-15
Cw33 b_main gnd 6.57739e-14
Cw34 c_aux edc_aux 2.3182e-16
Cw35 c_aux emitter______ 8.594e-16
Cw36 c_aux emitter_______ 8.594e-16
Cw37 c_aux emitter________ 8.6999e-16
Cw38 c_aux emitter_________ 8.6999e-16
Cw39 c_aux emitter__________ 8.6999e-16
Cw40 c_aux emitter___________ 8.8207e-16
Cw41 c_aux emitter____________ 8.6999e-16
Cw42 c_aux emitter_____________ 8.719e-16
Cw43 c_aux emitter________________ 8.6999e-16
Cw44 c_aux emitter_________________ 8.6999e-16
Cw45 c_aux emitter__________________ 8.6999e-16
Cw46 c_aux emitter___________________ 8.6999e-16
Cw47 c_aux emitter____________________ 8.6244e-16
Cw48 c_aux emitter_____________________ 8.6244e-16
Cw49 c_aux erf_aux 1.04957e-14
Cw50 c_aux gnd 8.17503e-14
Cw51 c_main edc_main 2.1689e-16
Cw52 c_main emitter 8.6999e-16
Cw53 c_main emitter_ 8.719e-16
Cw54 c_main emitter__ 8.6999e-16
Cw55 c_main emitter___ 8.6999e-16
Cw56 c_main emitter____ 8.6244e-16
Cw57 c_main emitter_____ 8.6244e-16
Cw58 c_main emitter______________ 8.594e-16
Cw59 c_main emitter_______________ 8.594e-16
Cw60 c_main emitter______________________ 8.6999e-16
Cw61 c_main emitter_______________________ 8.6999e-16
Cw62 c_main emitter________________________ 8.6999e-16
Cw63 c_main emitter_________________________ 8.8207e-16
Cw64 c_main erf_main 1.02517e-14
Cw65 c_main gnd 7.27067e-14
Cw66 edc_aux emitter______ 6.856e-16
Cw67 edc_aux emitter_______ 6.856e-16
Cw68 edc_aux emitter________ 6.3642e-16
Cw69 edc_aux emitter_________ 6.3642e-16
Cw70 edc_aux emitter__________ 5.5432e-16
Cw71 edc_aux emitter___________ 5.5432e-16
Cw72 edc_aux emitter____________ 6.5597e-16
Cw73 edc_aux emitter_____________ 6.5597e-16
Cw74 edc_aux emitter________________ 6.6658e-16
Cw75 edc_aux emitter_________________ 6.6658e-16
Cw76 edc_aux emitter__________________ 6.7777e-16
Cw77 edc_aux emitter___________________ 6.7777e-16
Cw78 edc_aux emitter____________________ 6.242e-16
Cw79 edc_aux emitter_____________________ 6.242e-16
Cw80 edc_aux erf_aux 3.67896e-14
Cw81 edc_aux gnd 1.8372e-13
Cw82 edc_aux net_316_295_12_58 9.03e-17
Cw83 edc_aux net_316_295_n13_08 9.03e-17
Cw84 edc_aux net_342_345_12_58 9.03e-17
Cw85 edc_aux net_342_345_n13_08 9.03e-17
Cw86 edc_aux net_368_395_12_58 9.03e-17
Cw87 edc_aux net_368_395_n13_08 9.03e-17
Cw88 edc_aux net_422_445_12_58 9.03e-17
Cw89 edc_aux net_422_445_n13_08 9.03e-17
Cw90 edc_aux net_448_495_12_58 9.03e-17
Cw91 edc_aux net_448_495_n13_08 9.03e-17
Cw92 edc_aux net_474_545_12_58 9.03e-17
Cw93 edc_aux net_474_545_n13_08 9.03e-17
Cw94 edc_aux net_500_595_12_58 9.03e-17
Cw95 edc_aux net_500_595_n13_08 9.03e-17
Cw96 edc_main emitter 6.6791e-16
Cw97 edc_main emitter_ 6.6791e-16
Cw98 edc_main emitter__ 6.8284e-16
Cw99 edc_main emitter___ 6.8284e-16
Cw100 edc_main emitter____ 6.3741e-16
Cw101 edc_main emitter_____ 6.3741e-16
Cw102 edc_main emitter______________ 6.879e-16
Cw103 edc_main emitter_______________ 6.879e-16
Cw104 edc_main emitter______________________ 6.4132e-16
Cw105 edc_main emitter_______________________ 6.4132e-16
Cw106 edc_main emitter________________________ 5.6236e-16
Cw107 edc_main emitter_________________________ 5.6236e-16
Cw108 edc_main erf_main 3.34298e-14
Cw109 edc_main gnd 1.6106e-13
Cw110 edc_main net_141_38_12_58 9.03e-17
Cw111 edc_main net_141_38_n13_08 9.03e-17
Cw112 edc_main net_167_43_12_58 9.03e-17
Cw113 edc_main net_167_43_n13_08 9.03e-17
Cw114 edc_main net_193_48_12_58 9.03e-17
Cw115 edc_main net_193_48_n13_08 9.03e-17
Cw116 edc_main net_35_23_12_58 9.03e-17
Cw117 edc_main net_35_23_n13_08 9.03e-17
Cw118 edc_main net_61_28_12_58 9.03e-17
Cw119 edc_main net_61_28_n13_08 9.03e-17
Cw120 edc_main net_87_33_12_58 9.03e-17
Cw121 edc_main net_87_33_n13_08 9.03e-17
Cw122 emitter erf_main 2.16763e-15
Cw123 emitter gnd 5.84514e-15
Cw124 emitter net_141_38_n13_08 1.5966e-16
Cw125 emitter_ erf_main 2.16763e-15
Cw126 emitter_ gnd 5.84514e-15
Cw127 emitter_ net_141_38_12_58 1.5966e-16
Cw128 emitter__ erf_main 2.16763e-15
Cw129 emitter__ gnd 5.82427e-15
Cw130 emitter__ net_167_43_n13_08 1.5966e-16
Cw131 emitter___ erf_main 2.16763e-15
Cw132 emitter___ gnd 5.82427e-15
Cw133 emitter___ net_167_43_12_58 1.5966e-16
Cw134 emitter____ erf_main 2.08969e-15
Cw135 emitter____ gnd 6.27753e-15
Cw136 emitter____ net_193_48_n13_08 1.5966e-16
Cw137 emitter_____ erf_main 2.08969e-15
Cw138 emitter_____ gnd 6.27753e-15
Cw139 emitter_____ net_193_48_12_58 1.5966e-16
Cw140 emitter______ erf_aux 2.08969e-15
Cw141 emitter______ gnd 6.00744e-15
Cw142 emitter______ net_316_295_n13_08 1.5966e-16
Cw143 emitter_______ erf_aux 2.08969e-15
Cw144 emitter_______ gnd 6.00744e-15
Cw145 emitter_______ net_316_295_12_58 1.5966e-16
Cw146 emitter________ erf_aux 2.16763e-15
Cw147 emitter________ gnd 5.8989e-15
Cw148 emitter________ net_342_345_n13_08 1.5966e-16
Cw149 emitter_________ erf_aux 2.16763e-15
Cw150 emitter_________ gnd 5.8989e-15
Cw151 emitter_________ net_342_345_12_58 1.5966e-16
Cw152 emitter__________ erf_aux 2.16763e-15
Cw153 emitter__________ gnd 6.53239e-15
Cw154 emitter__________ net_368_395_n13_08 1.5966e-16
Cw155 emitter___________ erf_aux 2.16763e-15
Cw156 emitter___________ gnd 6.53239e-15
Cw157 emitter___________ net_368_395_12_58 1.5966e-16
Cw158 emitter____________ erf_aux 2.16763e-15
Cw159 emitter____________ gnd 5.85933e-15
Cw160 emitter____________ net_422_445_n13_08 1.5966e-16
Cw161 emitter_____________ erf_aux 2.16763e-15
Cw162 emitter_____________ gnd 5.85933e-15
Cw163 emitter_____________ net_422_445_12_58 1.5966e-16
Cw164 emitter______________ erf_main 2.08969e-15
Cw165 emitter______________ gnd 6.00395e-15
Cw166 emitter______________ net_35_23_n13_08 1.5966e-16
Cw167 emitter_______________ erf_main 2.08969e-15
Cw168 emitter_______________ gnd 6.00395e-15
Cw169 emitter_______________ net_35_23_12_58 1.5966e-16
Cw170 emitter________________ erf_aux 2.16763e-15
Cw171 emitter________________ gnd 5.83989e-15
Cw172 emitter________________ net_448_495_n13_08 1.5966e-16
Cw173 emitter_________________ erf_aux 2.16763e-15
Cw174 emitter_________________ gnd 5.83989e-15
Cw175 emitter_________________ net_448_495_12_58 1.5966e-16
Cw176 emitter__________________ erf_aux 2.16763e-15
Cw177 emitter__________________ gnd 5.82117e-15
Cw178 emitter__________________ net_474_545_n13_08 1.5966e-16
Cw179 emitter___________________ erf_aux 2.16763e-15
Cw180 emitter___________________ gnd 5.82117e-15
Cw181 emitter___________________ net_474_545_12_58 1.5966e-16
Cw182 emitter____________________ erf_aux 2.08969e-15
Cw183 emitter____________________ gnd 6.27675e-15
Cw184 emitter____________________ net_500_595_n13_08 1.5966e-16
Cw185 emitter_____________________ erf_aux 2.08969e-15
Cw186 emitter_____________________ gnd 6.27675e-15
Cw187 emitter_____________________ net_500_595_12_58 1.5966e-16
Cw188 emitter______________________ erf_main 2.16763e-15
Cw189 emitter______________________ gnd 5.8919e-15
Cw190 emitter______________________ net_61_28_n13_08 1.5966e-16
Cw191 emitter_______________________ erf_main 2.16763e-15
Cw192 emitter_______________________ gnd 5.8919e-15
Cw193 emitter_______________________ net_61_28_12_58 1.5966e-16
Cw194 emitter________________________ erf_main 2.16763e-15
Cw195 emitter________________________ gnd 6.52182e-15
Cw196 emitter________________________ net_87_33_n13_08 1.5966e-16
Cw197 emitter_________________________ erf_main 2.16763e-15
Cw198 emitter_________________________ gnd 6.52182e-15
Cw199 emitter_________________________ net_87_33_12_58 1.5966e-16
Cw200 erf_aux gnd 3.5845e-13
Cw201 erf_main gnd 3.3126e-13
Cw202 gnd net_141_38_12_58 2.6313e-16
Cw203 gnd net_141_38_n13_08 2.6313e-16
Cw204 gnd net_167_43_12_58 2.6313e-16
Cw205 gnd net_167_43_n13_08 2.6313e-16
Cw206 gnd net_193_48_12_58 2.6313e-16
Cw207 gnd net_193_48_n13_08 2.6313e-16
Cw208 gnd net_316_295_12_58 2.6336e-16
Cw209 gnd net_316_295_n13_08 2.6336e-16
Cw210 gnd net_342_345_12_58 2.6313e-16
Cw211 gnd net_342_345_n13_08 2.6313e-16
Cw212 gnd net_35_23_12_58 2.6336e-16
Cw213 gnd net_35_23_n13_08 2.6336e-16
Cw214 gnd net_368_395_12_58 2.6313e-16
Cw215 gnd net_368_395_n13_08 2.6313e-16
Cw216 gnd net_422_445_12_58 2.6313e-16
Cw217 gnd net_422_445_n13_08 2.6313e-16
Cw218 gnd net_448_495_12_58 2.6313e-16
Cw219 gnd net_448_495_n13_08 2.6313e-16
Cw220 gnd net_474_545_12_58 2.6313e-16
Cw221 gnd net_474_545_n13_08 2.6313e-16
Cw222 gnd net_500_595_12_58 2.6313e-16
Cw223 gnd net_500_595_n13_08 2.6313e-16
Cw224 gnd net_61_28_12_58 2.6313e-16
Cw225 gnd net_61_28_n13_08 2.6313e-16
Cw226 gnd net_87_33_12_58 2.6313e-16
Cw227 gnd net_87_33_n13_08 2.6313e-16
Rfloat0 net_141_38_12_58 0 1e15
Rfloat1 net_141_38_n13_08 0 1e15
Rfloat2 net_167_43_12_58 0 1e15
Rfloat3 net_167_43_n13_08 0 1e15
Rfloat4 net_193_48_12_58 0 1e15
Rfloat5 net_193_48_n13_08 0 1e15
Rfloat6 net_316_295_12_58 0 1e15
Rfloat7 net_316_295_n13_08 0 1e15
Rfloat8 net_342_345_12_58 0 1e15
Rfloat9 net_342_345_n13_08 0 1e15
Rfloat10 net_35_23_12_58 0 1e15
Rfloat11 net_35_23_n13_08 0 1e15
Rfloat12 net_368_395_12_58 0 1e15
Rfloat13 net_368_395_n13_08 0 1e15
Rfloat14 net_422_445_12_58 0 1e15
Rfloat15 net_422_445_n13_08 0 1e15
Rfloat16 net_448_495_12_58 0 1e15
Rfloat17 net_448_495_n13_08 0 1e15
Rfloat18 net_474_545_12_58 0 1e15
Rfloat19 net_474_545_n13_08 0 1e15
Rfloat20 net_500_595_12_58 0 1e15
Rfloat21 net_500_595_n13_08 0 1e15
Rfloat22 net_61_28_12_58 0 1e15
Rfloat23 net_61_28_n13_08 0 1e15
Rfloat24 net_87_33_12_58 0 1e15
Rfloat25 net_87_33_n13_08 0 1e15
.ends route_apply_stage
