.subckt wakiq_logen CLK2X_P CLK2X_N VB_LO LO_IP LO_QP LO_IN LO_QN VDDLO VSS

* clock for the gating nands
xclock CLK2X_P CLK2X_N CK CKB VDDLO VSS ckbuf

* divide by two
* the latches take the pins directly and so switch one inverter ahead of the nands, which gives each
* select the half period while its nand's clock is low plus the ckbuf delay to settle
xmaster Q QB CLK2X_P CLK2X_N I IB VDDLO VSS latch
xslave IB I CLK2X_N CLK2X_P Q QB VDDLO VSS latch

* 25% phases
* both edges of every pulse come from ck or ckb, and the divider only chooses the half period
xgate_ip CKB I G_IP VDDLO VSS nand2
xgate_in CKB IB G_IN VDDLO VSS nand2
xgate_qp CK Q G_QP VDDLO VSS nand2
xgate_qn CK QB G_QN VDDLO VSS nand2

xdrive_ip G_IP D_IP VDDLO VSS lobuf
xdrive_in G_IN D_IN VDDLO VSS lobuf
xdrive_qp G_QP D_QP VDDLO VSS lobuf
xdrive_qn G_QN D_QN VDDLO VSS lobuf

* coupling to the switch gates
xcouple_ip D_IP VB_LO LO_IP VSS locpl
xcouple_qp D_QP VB_LO LO_QP VSS locpl
xcouple_in D_IN VB_LO LO_IN VSS locpl
xcouple_qn D_QN VB_LO LO_QN VSS locpl

.ends wakiq_logen
