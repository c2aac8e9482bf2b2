* output stage: main and post pre-drivers, the driver and its calibration DAC

.subckt tx_output MAINP MAINN POSTP POSTN amp2 amp1 amp0 post3 post2 post1 post0 idle
+ rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ IPDM IPDP IDAC PADP PADN VDDA VDDD VDDDRV VSS

xpdmain MAINP MAINN MP MN IPDM VDDA VSS predrv
* post inputs crossed, so the tap subtracts
xpdpost POSTN POSTP PP PN IPDP VDDA VSS predrv

xdac cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 IDAC ICAL ITAIL VDDA VDDD VSS bias_dac
xdriver MP MN PP PN amp2 amp1 amp0 post3 post2 post1 post0 idle rtrim5 rtrim4 rtrim3 rtrim2 rtrim1
+ rtrim0 ICAL ITAIL PADP PADN VDDA VDDD VDDDRV VSS tx_driver

.ends tx_output
