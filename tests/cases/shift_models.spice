* one transistor of each model the cells and the device sweeps use, each on its own four ports
* W = 1 um at the least L of its flavour; the special nfet only has bins from 0.36 to 0.42 um wide
.subckt shift_models
+ d_nfet g_nfet s_nfet b_nfet
+ d_nfet_lvt g_nfet_lvt s_nfet_lvt b_nfet_lvt
+ d_pfet g_pfet s_pfet b_pfet
+ d_pfet_lvt g_pfet_lvt s_pfet_lvt b_pfet_lvt
+ d_pfet_hvt g_pfet_hvt s_pfet_hvt b_pfet_hvt
+ d_special_nfet g_special_nfet s_special_nfet b_special_nfet
Xnfet d_nfet g_nfet s_nfet b_nfet sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xnfet_lvt d_nfet_lvt g_nfet_lvt s_nfet_lvt b_nfet_lvt sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xpfet d_pfet g_pfet s_pfet b_pfet sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xpfet_lvt d_pfet_lvt g_pfet_lvt s_pfet_lvt b_pfet_lvt sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xpfet_hvt d_pfet_hvt g_pfet_hvt s_pfet_hvt b_pfet_hvt sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xspecial_nfet d_special_nfet g_special_nfet s_special_nfet b_special_nfet sky130_fd_pr__special_nfet_01v8
+ w=0.36 l=0.15
.ends shift_models
