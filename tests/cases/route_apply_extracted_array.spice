* The cells of bench main_array
* hbt_array_24, extracted by Magic
.subckt hbt_array_24 c b erf edc gnd
X0 edc emitter_ gnd rppd l=0.5u w=5u b=0
X1 emitter______ edc gnd rppd l=0.5u w=5u b=0
X2 gnd b cap_cmim l=24u w=7u
X3 gnd b cap_cmim l=24u w=7u
X4 erf emitter_______ cap_cmim l=24u w=14u
X5 gnd b cap_cmim l=24u w=7u
X6 edc emitter_______ gnd rppd l=0.5u w=5u b=0
X7 gnd b cap_cmim l=24u w=7u
X8 erf emitter_____ cap_cmim l=24u w=14u
X9 erf emitter__________ cap_cmim l=24u w=14u
X10 gnd b cap_cmim l=24u w=7u
X11 erf emitter______ cap_cmim l=24u w=14u
X12 emitter________ edc gnd rppd l=0.5u w=5u b=0
X13 edc emitter_____ gnd rppd l=0.5u w=5u b=0
X14 erf emitter_ cap_cmim l=24u w=14u
X15 erf emitter cap_cmim l=24u w=14u
X16 gnd b cap_cmim l=24u w=7u
X17 gnd b cap_cmim l=24u w=7u
X18 erf emitter________ cap_cmim l=24u w=14u
X19 emitter____ edc gnd rppd l=0.5u w=5u b=0
X20 gnd b cap_cmim l=24u w=7u
X21 erf emitter_________ cap_cmim l=24u w=14u
X22 erf emitter___________ cap_cmim l=24u w=14u
X23 gnd b cap_cmim l=24u w=7u
X24 emitter__ edc gnd rppd l=0.5u w=5u b=0
X25 edc emitter___________ gnd rppd l=0.5u w=5u b=0
X26 edc emitter___ gnd rppd l=0.5u w=5u b=0
X27 erf emitter___ cap_cmim l=24u w=14u
X28 emitter__________ edc gnd rppd l=0.5u w=5u b=0
X29 gnd b cap_cmim l=24u w=7u
X30 erf emitter____ cap_cmim l=24u w=14u
X31 emitter edc gnd rppd l=0.5u w=5u b=0
X32 gnd b cap_cmim l=24u w=7u
X33 edc emitter_________ gnd rppd l=0.5u w=5u b=0
X34 gnd b cap_cmim l=24u w=7u
X35 erf emitter__ cap_cmim l=24u w=14u
X36 c b emitter_____ gnd npn13g2 nx=2
X37 c b emitter gnd npn13g2 nx=2
X38 c b emitter_ gnd npn13g2 nx=2
X39 c b emitter___________ gnd npn13g2 nx=2
X40 c b emitter__________ gnd npn13g2 nx=2
X41 c b emitter___ gnd npn13g2 nx=2
X42 c b emitter__ gnd npn13g2 nx=2
X43 c b emitter________ gnd npn13g2 nx=2
X44 c b emitter_________ gnd npn13g2 nx=2
X45 c b emitter_______ gnd npn13g2 nx=2
X46 c b emitter______ gnd npn13g2 nx=2
X47 c b emitter____ gnd npn13g2 nx=2
Cw0 b c 1.10848e-15
Cw1 b edc 2.43172e-14
Cw2 b emitter 4.18361e-15
Cw3 b emitter_ 4.18361e-15
Cw4 b emitter__ 4.36996e-15
Cw5 b emitter___ 4.36996e-15
Cw6 b emitter____ 4.39142e-15
Cw7 b emitter_____ 4.39142e-15
Cw8 b emitter______ 3.76772e-15
Cw9 b emitter_______ 3.76772e-15
Cw10 b emitter________ 4.33364e-15
Cw11 b emitter_________ 4.33364e-15
Cw12 b emitter__________ 3.70249e-15
Cw13 b emitter___________ 3.70249e-15
Cw14 b erf 5.4119e-15
Cw15 b gnd 6.57739e-14
Cw16 c edc 2.1689e-16
Cw17 c emitter 8.594e-16
Cw18 c emitter_ 8.594e-16
Cw19 c emitter__ 8.6999e-16
Cw20 c emitter___ 8.719e-16
Cw21 c emitter____ 8.6999e-16
Cw22 c emitter_____ 8.6999e-16
Cw23 c emitter______ 8.6244e-16
Cw24 c emitter_______ 8.6244e-16
Cw25 c emitter________ 8.6999e-16
Cw26 c emitter_________ 8.6999e-16
Cw27 c emitter__________ 8.6999e-16
Cw28 c emitter___________ 8.8207e-16
Cw29 c erf 1.02517e-14
Cw30 c gnd 7.27067e-14
Cw31 edc emitter 6.879e-16
Cw32 edc emitter_ 6.879e-16
Cw33 edc emitter__ 6.6791e-16
Cw34 edc emitter___ 6.6791e-16
Cw35 edc emitter____ 6.8284e-16
Cw36 edc emitter_____ 6.8284e-16
Cw37 edc emitter______ 6.3741e-16
Cw38 edc emitter_______ 6.3741e-16
Cw39 edc emitter________ 6.4132e-16
Cw40 edc emitter_________ 6.4132e-16
Cw41 edc emitter__________ 5.6236e-16
Cw42 edc emitter___________ 5.6236e-16
Cw43 edc erf 3.34298e-14
Cw44 edc gnd 1.6106e-13
Cw45 edc net_122_85_12_58 9.03e-17
Cw46 edc net_122_85_n13_08 9.03e-17
Cw47 edc net_148_9_12_58 9.03e-17
Cw48 edc net_148_9_n13_08 9.03e-17
Cw49 edc net_16_7_12_58 9.03e-17
Cw50 edc net_16_7_n13_08 9.03e-17
Cw51 edc net_42_75_12_58 9.03e-17
Cw52 edc net_42_75_n13_08 9.03e-17
Cw53 edc net_96_8_12_58 9.03e-17
Cw54 edc net_96_8_n13_08 9.03e-17
Cw55 edc net_n9_35_12_58 9.03e-17
Cw56 edc net_n9_35_n13_08 9.03e-17
Cw57 emitter erf 2.08969e-15
Cw58 emitter gnd 6.00395e-15
Cw59 emitter net_n9_35_n13_08 1.5966e-16
Cw60 emitter_ erf 2.08969e-15
Cw61 emitter_ gnd 6.00395e-15
Cw62 emitter_ net_n9_35_12_58 1.5966e-16
Cw63 emitter__ erf 2.16763e-15
Cw64 emitter__ gnd 5.84514e-15
Cw65 emitter__ net_96_8_n13_08 1.5966e-16
Cw66 emitter___ erf 2.16763e-15
Cw67 emitter___ gnd 5.84514e-15
Cw68 emitter___ net_96_8_12_58 1.5966e-16
Cw69 emitter____ erf 2.16763e-15
Cw70 emitter____ gnd 5.82427e-15
Cw71 emitter____ net_122_85_n13_08 1.5966e-16
Cw72 emitter_____ erf 2.16763e-15
Cw73 emitter_____ gnd 5.82427e-15
Cw74 emitter_____ net_122_85_12_58 1.5966e-16
Cw75 emitter______ erf 2.08969e-15
Cw76 emitter______ gnd 6.27753e-15
Cw77 emitter______ net_148_9_n13_08 1.5966e-16
Cw78 emitter_______ erf 2.08969e-15
Cw79 emitter_______ gnd 6.27753e-15
Cw80 emitter_______ net_148_9_12_58 1.5966e-16
Cw81 emitter________ erf 2.16763e-15
Cw82 emitter________ gnd 5.8919e-15
Cw83 emitter________ net_16_7_n13_08 1.5966e-16
Cw84 emitter_________ erf 2.16763e-15
Cw85 emitter_________ gnd 5.8919e-15
Cw86 emitter_________ net_16_7_12_58 1.5966e-16
Cw87 emitter__________ erf 2.16763e-15
Cw88 emitter__________ gnd 6.52182e-15
Cw89 emitter__________ net_42_75_n13_08 1.5966e-16
Cw90 emitter___________ erf 2.16763e-15
Cw91 emitter___________ gnd 6.52182e-15
Cw92 emitter___________ net_42_75_12_58 1.5966e-16
Cw93 erf gnd 3.3126e-13
Cw94 gnd net_122_85_12_58 2.6313e-16
Cw95 gnd net_122_85_n13_08 2.6313e-16
Cw96 gnd net_148_9_12_58 2.6313e-16
Cw97 gnd net_148_9_n13_08 2.6313e-16
Cw98 gnd net_16_7_12_58 2.6313e-16
Cw99 gnd net_16_7_n13_08 2.6313e-16
Cw100 gnd net_42_75_12_58 2.6313e-16
Cw101 gnd net_42_75_n13_08 2.6313e-16
Cw102 gnd net_96_8_12_58 2.6313e-16
Cw103 gnd net_96_8_n13_08 2.6313e-16
Cw104 gnd net_n9_35_12_58 2.6336e-16
Cw105 gnd net_n9_35_n13_08 2.6336e-16
Rfloat0 net_122_85_12_58 0 1e15
Rfloat1 net_122_85_n13_08 0 1e15
Rfloat2 net_148_9_12_58 0 1e15
Rfloat3 net_148_9_n13_08 0 1e15
Rfloat4 net_16_7_12_58 0 1e15
Rfloat5 net_16_7_n13_08 0 1e15
Rfloat6 net_42_75_12_58 0 1e15
Rfloat7 net_42_75_n13_08 0 1e15
Rfloat8 net_96_8_12_58 0 1e15
Rfloat9 net_96_8_n13_08 0 1e15
Rfloat10 net_n9_35_12_58 0 1e15
Rfloat11 net_n9_35_n13_08 0 1e15
.ends hbt_array_24
