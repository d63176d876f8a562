.subckt case__rails_1 A A_N CLK VGND VNB VPB VPWR Y Y_N
XMPpre_t st CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPpre_f sf CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNx_t st sf wt VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNx_f sf st wf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNa wt A z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNan wf A_N z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNfoot z CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPy Y st VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPyn Y_N sf VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 st VGND 1.5f
C1 sf VGND 1.2f
C2 st sf 0.3f
C3 st VPWR 0.1f
C4 sf VPB 100a
C5 wt VNB 0.4f
C6 wf 0 0.5f
C7 wt z 0.2f
C8 wf z 0.2f
C9 st wt 50a
C10 sf wf 0.08f
C11 st wf 0.4a
C12 Y VGND 1.5f
C13 Y_N VGND 1.5004f
C14 Y st
+ 0.5f
C15 Y_N sf 0.5f
C16 A A_N 0.2f
C17 z VGND 0.9f
.ends case__rails_1
