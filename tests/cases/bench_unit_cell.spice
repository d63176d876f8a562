.subckt case_buffer A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 Y VGND 9f
.ends case_buffer

.SUBCKT case_sense CLK st sf wt wf VGND VPWR
XMPpre_t st CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPpre_f sf CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNx_t st sf wt VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2 as=0.2 pd=1.9 ps=1.9
XMNx_f sf st wf VGND sky130_fd_pr__nfet_01v8 W=0.84 l=0.15
C0 st VGND 1.5f
C1 sf VGND 1.2f
C2 st sf 0.3f
C3 wt VGND 2e-16
.ENDS case_sense
