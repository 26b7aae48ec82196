* excerpt of build/extracted/golf_core.spice, as `signoff extract signoff/golf_core.toml golf_core` wrote it
* at commit 804b111 (six code bits): every device on an OTA's tail, common source or segment source,
* on a resonator node or a gate line, the node dummies, one capacitor and four wiring capacitances
* golf_core, extracted by Magic
.subckt golf_core vdd vss n1p n1n gl1 vcm ib_ota1 ib_ota2 fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 qcode3 qcode4
X2 n2n vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 n1p n1p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=4.5066 ps=40.36 w=1.05 l=6
X6 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X7 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X15 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X18 xota1_s2 n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X19 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X20 gl1 vss xcm1_dk vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X22 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X23 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X29 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X33 xnr2_pc ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.2523 ps=2.03 w=1.74 l=4
X36 xnr2_sn n1n n1p vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X41 xota2_s2 n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X42 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X43 vss xcm1_fdio gl1 vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X44 n1p n2p xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X47 n2n n2n n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=4.5066 ps=40.36 w=1.05 l=6
X49 xota1_cmx ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=1
X50 xota2_st xota2_f5 xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X51 xota2_s2 n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X55 n1n n2n xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X58 vss ntail2 ntail2 vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X62 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X63 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X67 n1p gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X68 gl1 xcm1_fdio vss vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X71 vss ntail2 xnr2_pc vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.5046 ps=4.06 w=1.74 l=4
X76 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X77 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X79 n1p n2p xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X80 xota2_s1 n2n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X82 n2n n1p xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X83 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X84 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X85 n1p n2p xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X88 xnr1_pc ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.2523 ps=2.03 w=1.74 l=4
X89 vdd gl1 n1p vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X91 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X92 n2p n2p n2p vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=3.5931 ps=32.32 w=1.05 l=6
X93 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X98 xnr1_pc ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.5046 pd=4.06 as=0.2523 ps=2.03 w=1.74 l=4
X102 xcm2_dk gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=1.33
X104 n1p gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X106 gl2 xcm2_fdio vss vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X109 xota1_s2 n1p n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X112 n1p n2p xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X113 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X114 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X115 n1n n1n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=3.5931 ps=32.32 w=1.05 l=6
X120 n1p n2p xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X123 ntail1 ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X126 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X127 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X133 xota1_s1 n1p n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X134 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X135 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X137 vdd gl1 n1p vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X143 n1n n1n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0 ps=0 w=1.05 l=6
X145 vdd gl1 n1n vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X147 vss ntail1 xnr1_pc vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.2523 ps=2.03 w=1.74 l=4
X148 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X156 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X158 gl2 xnr1_q4 xnr1_rg4 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X159 n2n n1p xota1_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X160 xnr2_rg4 xnr2_q4 gl1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X161 xota2_st n2n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X165 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X166 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X168 xota1_s2 xota1_f5 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X169 n2p n2p n2p vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0 ps=0 w=1.05 l=6
X170 xota2_st n2n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X171 vdd gl1 xcm1_dk vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=1.33
X173 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X177 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X179 n1n gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X183 vss ntail1 xnr1_pc vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.2523 ps=2.03 w=1.74 l=4
X187 n2n n1p xota1_s1 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X188 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X191 vdd gl1 n1n vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X192 n2p n1n xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X196 n1n gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X197 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X198 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X200 gl1 xcm1_fdio vss vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X202 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X204 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X205 xota1_s1 n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X207 vss ntail2 xnr2_pc vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.2523 ps=2.03 w=1.74 l=4
X208 vdd gl1 n1n vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X213 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X216 n1n gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X220 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X222 n1p gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X231 vss xcm2_fdio gl2 vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=1
X233 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X234 n2p gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X236 xota1_st n1p n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X238 gl2 xnr1_q1 xnr1_rg1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X241 n1n n2n xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X245 n2n n1p xota1_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X247 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X249 n1n n2n xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X252 n1p n1p n1p vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0 ps=0 w=1.05 l=6
X254 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X255 n1n n1p xnr2_sn vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X256 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X257 gl1 xcm1_fdio vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.0725 ps=0.79 w=0.5 l=1
X261 vdd gl1 n1p vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X267 vss ntail1 ntail1 vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X268 xnr2_rg1 xnr2_q1 gl1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X269 n1p gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X273 vdd gl2 n2n vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X274 xnr2_rg2 xnr2_q2 gl1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X278 n2n gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X279 xota1_s2 n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X284 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X292 xota1_s2 n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X294 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X297 n2p n2p n2p vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=4
X298 n1p n1p n1p vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=4
X299 vdd gl1 n1p vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X301 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X303 n1n n1n n1n vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=4
X304 n2n gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X309 vdd gl2 n2n vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X311 n2p n1n xota1_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X312 xota2_st n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X313 xota2_st xota2_f5 xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X314 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X315 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X318 xota1_st n1p n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X323 xota2_st n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X326 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X327 vss xcm2_fdio gl2 vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X328 xcm2_dk vss gl2 vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X330 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X331 vss xcm2_fdio gl2 vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X335 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X336 n1n gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X337 n2p n1n xota1_s1 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X339 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X340 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X345 xnr1_sn n2p n2n vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X353 n2p gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X354 gl2 xnr1_q3 xnr1_rg3 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X355 n2n n2n n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0 ps=0 w=1.05 l=6
X356 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X360 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X361 n2n n1p xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X366 n2n n2n n2n vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0 ps=0 w=1.05 l=6
X368 vss ntail2 xota2_cmx vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=1
X369 gl2 xcm2_fdio vss vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X371 xota2_s2 n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X383 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X390 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X392 vdd gl2 n2p vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X394 ntail2 ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X396 xota2_s2 n2n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X399 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X404 xota1_st n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X409 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X410 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X411 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X412 n2p n1n xota1_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X415 vdd gl2 n2n vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X417 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X424 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X429 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X430 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X431 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X433 vdd gl2 n2p vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X438 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X440 xota1_s2 n1p n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X445 n2p gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X446 xota2_s2 n2n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X447 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X449 xota1_s2 n1p n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X450 n1p n1p n1p vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0 ps=0 w=1.05 l=6
X456 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X458 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X461 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X464 xota1_s2 xota1_f5 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X466 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X467 n1n n2n xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X468 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X474 xcm1_dk vss gl1 vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X481 vdd gl2 n2p vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X483 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X487 xota1_st n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X488 vdd gl2 n2p vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X489 xota2_s1 n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X490 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X498 n2n n1p xota1_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X499 xota2_s1 n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X506 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X508 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X509 n1p n2p xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X510 gl2 xnr1_q0 xnr1_rg0 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X512 gl1 xcm1_fdio vss vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X513 vss ntail2 xnr2_pc vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.2523 ps=2.03 w=1.74 l=4
X517 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X518 xota1_s2 xota1_f5 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X526 n2n gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X529 n1n n2n xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X530 xota1_s2 n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X531 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X534 n2p n1n xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X537 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X540 n1n n2n xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X542 n2p n1n xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X544 n1p n2p xota2_s1 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X547 vss xcm2_fdio gl2 vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X550 xota1_s1 xota1_f4 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X554 n1p n1p n1p vss sky130_fd_pr__nfet_01v8 ad=0.3045 pd=2.68 as=0 ps=0 w=1.05 l=6
X556 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X559 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X564 xnr2_pc ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.2523 ps=2.03 w=1.74 l=4
X566 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X571 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X575 n2n n2n n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0 ps=0 w=1.05 l=6
X580 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X581 gl2 xcm2_fdio vss vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X582 xnr2_rg0 xnr2_q0 gl1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X583 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X586 xota1_st n1p n2n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X587 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X591 n2p n2n xnr1_sn vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X593 xota1_s1 xota1_f4 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X598 xota2_st n2n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X599 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X600 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X601 n2n gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X606 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X608 xota2_st n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X609 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X611 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X612 n2n n1p xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X614 vss xcm1_fdio gl1 vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X617 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X620 gl2 vss xcm2_dk vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X622 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X624 n2n n1p xota1_s1 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X633 n2n n2n n2n vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=4
X635 vss ntail1 xnr1_pc vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.5046 ps=4.06 w=1.74 l=4
X636 gl2 xnr1_q2 xnr1_rg2 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X638 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X641 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X646 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X653 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X668 xnr2_rg3 xnr2_q3 gl1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X669 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X671 xota2_st xota2_f5 xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X672 n2p n1n xota1_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X676 xota1_s2 xota1_f5 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X679 n1n n2n xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X682 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X685 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X689 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X690 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X691 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X695 vdd gl2 n2n vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X696 xota2_st xota2_f4 xota2_s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X697 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X701 xota2_st xota2_f5 xota2_s2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X702 n1n n2n xota2_s1 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X706 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X707 xota2_st ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X711 n1n n2n xota2_s1 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X716 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X717 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X721 xnr1_pc ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.2523 pd=2.03 as=0.2523 ps=2.03 w=1.74 l=4
X722 xota2_s2 n2p n1p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X727 n2n n1p xota1_s2 vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X728 xota1_st ntail1 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X732 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X734 n2p gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X739 xota2_s2 n2n n1n vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X740 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X742 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X743 xota2_st xota2_f4 xota2_s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X744 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X745 xota1_st n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X748 vss xcm1_fdio gl1 vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X749 xota1_s1 n1n n2p vss sky130_fd_pr__nfet_01v8 ad=0.15225 pd=1.34 as=0.15225 ps=1.34 w=1.05 l=6
X753 vdd gl1 n1n vdd sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=1.33
X754 xnr2_pc ntail2 vss vss sky130_fd_pr__nfet_01v8 ad=0.5046 pd=4.06 as=0.2523 ps=2.03 w=1.74 l=4
X755 vss ntail1 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
X757 vss ntail2 xota2_st vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
Cw5 fcode0 gl1 1.8799e-16
Cw6 fcode0 gl2 1.8799e-16
Cw36 fcode1 gl1 1.7451e-16
Cw37 fcode1 gl2 1.7451e-16
.ends golf_core
