* clock path: input stage with duty trim, then two clock buffers in parallel

* IREF takes 150 uA (clk_in and two clk_buf). The buffer outputs are tied, so CKP/CKN see one
* buffer of twice the strength and no skew between halves of the load.
.subckt clock_path CLKP CLKN dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 CKP CKN IREF VDDA VSS
xinput CLKP CLKN dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ckinp ckinn IREF VDDA VSS clk_in
* estimated wire load
cinputp ckinp VSS 20f
cinputn ckinn VSS 20f
xbuffer1 ckinp ckinn CKP CKN IREF VDDA VSS clk_buf
xbuffer2 ckinp ckinn CKP CKN IREF VDDA VSS clk_buf
.ends clock_path
