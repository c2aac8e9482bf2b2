# tx_driver extraction for simulation: Magic's capacitances of 0.5 fF and more, between nets and
# to the substrate, with the fingers of each device merged into one instance (m), which keeps the
# lane's run time
# (make gds runs it through layout/batch.tcl)
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
crashbackups stop
drc off
file mkdir $out/extract
cd $out/extract
gds read ../tx_driver.gds
load tx_driver
cellname rename tx_driver tx_driver_drawn
select top cell
flatten tx_driver
load tx_driver
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.5
ext2spice merge conservative
ext2spice -o tx_driver.raw.spice
quit -noprompt
