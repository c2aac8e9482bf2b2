* The cells of bench lane
* tx_driver, extracted by the project
* tx_driver
.subckt tx_driver OUTP OUTN VSS
.ends
* clk_in
.subckt clk_in CLKP CLKN VSS
.ends
