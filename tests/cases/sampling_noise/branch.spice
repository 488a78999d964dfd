* a small split branch for the noise run's reader
.subckt src_branch IN VG VCM PH1 PH2 PH2B VDD VSS
Xr_n IN xn VSS sky130_fd_pr__res_xhigh_po_1p41 l=14
Xr_p xp IN VSS sky130_fd_pr__res_xhigh_po_1p41
+ l=14
Xcs_n top xn sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xcs_p xp top sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xreset_n xn PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
Xreset_p xp PH2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
Xsample_0 top PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
Xsample_1 VCM PH1 top VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
Xtransfer top PH2 VG VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
.ends src_branch
