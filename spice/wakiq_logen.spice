.subckt wakiq_logen CLK2X_P CLK2X_N VB_LO LO_IP LO_QP LO_IN LO_QN VDDLO VSS

* clock buffers
xclock CLK2X_P CLK2X_N CK CKB VDDLO VSS ckbuf

* divide by two
xmaster Q QB CK CKB I IB I_BUF IB_BUF VDDLO VSS latch
xslave IB I CKB CK Q QB Q_BUF QB_BUF VDDLO VSS latch

* nor drivers
xbuf_i I_BUF IB_DRV VDDLO VSS lobuf
xbuf_ib IB_BUF I_DRV VDDLO VSS lobuf
xbuf_q Q_BUF QB_DRV VDDLO VSS lobuf
xbuf_qb QB_BUF Q_DRV VDDLO VSS lobuf

* 25% phases
* the pulses are formed only at the coupling capacitor, because a narrow pulse does not survive a chain of slow-corner stages
* pin A takes the input whose fall starts the pulse and pin B the one whose rise ends it, so every phase sees the same pin delays
xnor_ip QB_DRV IB_DRV D_IP VDDLO VSS nor2
xnor_qp I_DRV QB_DRV D_QP VDDLO VSS nor2
xnor_in Q_DRV I_DRV D_IN VDDLO VSS nor2
xnor_qn IB_DRV Q_DRV D_QN VDDLO VSS nor2

* coupling to the switch gates
xcouple_ip D_IP VB_LO LO_IP VSS locpl
xcouple_qp D_QP VB_LO LO_QP VSS locpl
xcouple_in D_IN VB_LO LO_IN VSS locpl
xcouple_qn D_QN VB_LO LO_QN VSS locpl

* wire loads
cw_ck CK VSS 10f
cw_ckb CKB VSS 10f
cw_i I VSS 5f
cw_ib IB VSS 5f
cw_q Q VSS 5f
cw_qb QB VSS 5f
cw_i_buf I_BUF VSS 5f
cw_ib_buf IB_BUF VSS 5f
cw_q_buf Q_BUF VSS 5f
cw_qb_buf QB_BUF VSS 5f
cw_i_drv I_DRV VSS 10f
cw_ib_drv IB_DRV VSS 10f
cw_q_drv Q_DRV VSS 10f
cw_qb_drv QB_DRV VSS 10f
cw_d_ip D_IP VSS 20f
cw_d_qp D_QP VSS 20f
cw_d_in D_IN VSS 20f
cw_d_qn D_QN VSS 20f
cw_lo_ip LO_IP VSS 5f
cw_lo_qp LO_QP VSS 5f
cw_lo_in LO_IN VSS 5f
cw_lo_qn LO_QN VSS 5f

.ends wakiq_logen
