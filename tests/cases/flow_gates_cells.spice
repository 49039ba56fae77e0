* three cells of a standard-cell library, pins in subcircuit order
.subckt lib__dff CLK D RESET_B VGND VNB VPB VPWR
+ Q
X0 VGND D Q VNB nfet w=1 l=1
.ends
.subckt lib__nand2 A B VGND VNB VPB VPWR Y
.ends
.subckt lib__conb VGND VNB VPB VPWR HI LO
.ends
