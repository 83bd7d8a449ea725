.subckt wakiq_hr_logen CLK4X_P CLK4X_N VB_LO LO_0 LO_45 LO_90 LO_135 LO_180 LO_225 LO_270 LO_315 VDDLO VSS

* clock for the window gates
xclock CLK4X_P CLK4X_N CK CKB VDDLO VSS ckbuf

* one-hot ring of eight latches, a token step each clock half period
* the latches take the pins directly and so switch one inverter ahead of the window gates, which keeps each
* select steady through its window
xlatch0 XB7 X7 CLK4X_P CLK4X_N B E X0 XB0 VDDLO VSS hrlatch0
xlatch1 XB0 X0 CLK4X_N CLK4X_P X1 XB1 VDDLO VSS latch
xlatch2 XB1 X1 CLK4X_P CLK4X_N X2 XB2 VDDLO VSS latch
xlatch3 XB2 X2 CLK4X_N CLK4X_P X3 XB3 VDDLO VSS latch
xlatch4 XB3 X3 CLK4X_P CLK4X_N X4 XB4 VDDLO VSS latch
xlatch5 XB4 X4 CLK4X_N CLK4X_P X5 XB5 VDDLO VSS latch
xlatch6 XB5 X5 CLK4X_P CLK4X_N X6 XB6 VDDLO VSS latch
xlatch7 XB6 X6 CLK4X_N CLK4X_P X7 XB7 VDDLO VSS latch

* self-correcting start
* latch 0 drops an arriving token while latches 1 to 4 hold one (b), and takes a token when no latch holds
* one (e); in regular division b falls a clock period before latch 0 opens and e stays low, so the ring
* path keeps its own timing
* the gates read the complementary outputs, one input each, so every x drives one window gate and one latch
xstart XB1 XB2 XB3 XB4 XB0 XB5 XB6 XB7 B E VDDLO VSS hrstart

* 12.5% windows
* each select is high for one clock period and passes during its second half
xwin0 CKB X0 WB0 VDDLO VSS hrwin
xwin1 CK X1 WB1 VDDLO VSS hrwin
xwin2 CKB X2 WB2 VDDLO VSS hrwin
xwin3 CK X3 WB3 VDDLO VSS hrwin
xwin4 CKB X4 WB4 VDDLO VSS hrwin
xwin5 CK X5 WB5 VDDLO VSS hrwin
xwin6 CKB X6 WB6 VDDLO VSS hrwin
xwin7 CK X7 WB7 VDDLO VSS hrwin

* 25% phases from two adjacent windows
* even phases take both edges from rising ckb and odd phases from rising ck
xdrive0 WB0 WB1 D0 VDDLO VSS hrdrive7
xdrive1 WB1 WB2 D1 VDDLO VSS hrdrive10
xdrive2 WB2 WB3 D2 VDDLO VSS hrdrive7
xdrive3 WB3 WB4 D3 VDDLO VSS hrdrive10
xdrive4 WB4 WB5 D4 VDDLO VSS hrdrive7
xdrive5 WB5 WB6 D5 VDDLO VSS hrdrive10
xdrive6 WB6 WB7 D6 VDDLO VSS hrdrive7
xdrive7 WB7 WB0 D7 VDDLO VSS hrdrive10

* coupling to the switch gates, seven units on even phases and ten on odd
xcouple0 D0 VB_LO LO_0 VSS hrcpl7
xcouple1 D1 VB_LO LO_45 VSS hrcpl10
xcouple2 D2 VB_LO LO_90 VSS hrcpl7
xcouple3 D3 VB_LO LO_135 VSS hrcpl10
xcouple4 D4 VB_LO LO_180 VSS hrcpl7
xcouple5 D5 VB_LO LO_225 VSS hrcpl10
xcouple6 D6 VB_LO LO_270 VSS hrcpl7
xcouple7 D7 VB_LO LO_315 VSS hrcpl10

.ends wakiq_hr_logen
