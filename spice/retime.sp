* retime: 2 Gb/s CML streams to the main and post 4 Gb/s streams

* IREF takes 800 uA, 50 uA for each of the 16 CML cells.
.subckt retime EP EN OP ON CKP CKN RPHASE MAINP MAINN POSTP POSTN IREF VDDA VDDD VSS

* stage 1 clock, rising edge for RPHASE = 0 and falling edge for RPHASE = 1
xphaseb RPHASE VSS VSS VDDD VDDD rphaseb sky130_fd_sc_hd__inv_1
xselect CKP CKN CKN CKP rphaseb RPHASE cksp cksn IREF VDDA VSS cml_mux2
* estimated wire load
cselectp cksp VSS 10f
cselectn cksn VSS 10f

* stage 1 flip-flops
xeven1m EP EN cksn cksp even1mp even1mn IREF VDDA VSS cml_latch
xeven1s even1mp even1mn cksp cksn even1p even1n IREF VDDA VSS cml_latch
xodd1m OP ON cksn cksp odd1mp odd1mn IREF VDDA VSS cml_latch
xodd1s odd1mp odd1mn cksp cksn odd1p odd1n IREF VDDA VSS cml_latch

* stage 2 flip-flops on the fixed rising edge
xeven2m even1p even1n CKN CKP even2mp even2mn IREF VDDA VSS cml_latch
xeven2s even2mp even2mn CKP CKN even2p even2n IREF VDDA VSS cml_latch
xodd2m odd1p odd1n CKN CKP odd2mp odd2mn IREF VDDA VSS cml_latch
xodd2s odd2mp odd2mn CKP CKN odd2p odd2n IREF VDDA VSS cml_latch

* staggered latches, L open on the low phase, H on the high phase
xevenl even2p even2n CKN CKP evenlp evenln IREF VDDA VSS cml_latch
xoddl odd2p odd2n CKN CKP oddlp oddln IREF VDDA VSS cml_latch
xoddlh oddlp oddln CKP CKN oddlhp oddlhn IREF VDDA VSS cml_latch
xevenlh evenlp evenln CKP CKN evenlhp evenlhn IREF VDDA VSS cml_latch
xoddlhl oddlhp oddlhn CKN CKP oddlhlp oddlhln IREF VDDA VSS cml_latch

* output muxes, A on the high phase
xmain evenlp evenln oddlhp oddlhn CKP CKN MAINP MAINN IREF VDDA VSS cml_mux2
xpost oddlhlp oddlhln evenlhp evenlhn CKP CKN POSTP POSTN IREF VDDA VSS cml_mux2

.ends retime
