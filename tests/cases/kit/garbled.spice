* Small hand-written subcircuits, one fault each

.subckt good_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
.ends

.subckt missing_node A VGND VNB VPB VPWR Y
X0 VGND A Y sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt bad_width A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=abc l=150000u
.ends

.subckt no_length A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u
.ends

.subckt cut_short A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u

.subckt open_at_end A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
