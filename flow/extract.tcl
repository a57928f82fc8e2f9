# ==========================================================================================
# extract.tcl  Magic: devices and connectivity of the routed GDS
# ==========================================================================================
# Magic with the kit's sky130A.magicrc, AW_GDS and AW_SPICE set; run in its work folder
gds read $::env(AW_GDS)
load aw_seq
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(AW_SPICE)
quit -noprompt
