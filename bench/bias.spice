* Bench bias: gf_bias's output branches fed by bench currents, same sizes and currents.
* signoff runs a drawn cell's own configuration only with drawn cells, and gf_bias is not drawn.
Ibn vdd vbn 5u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
Ibp vbp 0 5u
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
* VCN: 4 cascode units in series at 1/4 unit, over R2
Icn vdd vcn 1.25u
XMcn1 vcn vcn cn1 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XMcn2 cn1 vcn cn2 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XMcn3 cn2 vcn cn3 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XMcn4 cn3 vcn cns 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XRcn 0 cns 0 sky130_fd_pr__res_high_po W=0.35 L=250
* VCP: the PMOS mirror image, under R3
Icp vcp 0 1.25u
XMcp1 vcp vcp cp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
XMcp2 cp1 vcp cp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
XMcp3 cp2 vcp cp3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
XMcp4 cp3 vcp cps vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
XRcp cps vdd 0 sky130_fd_pr__res_high_po W=0.35 L=300

