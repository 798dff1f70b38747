# capacitance-only netlist of the drawn core for simulation, parallel fingers merged into one
# instance with M, because 740 separate fingers made each whole-circuit transient five times slower
load core
select top cell
expand
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o core_merged.spice
puts "core extracted"
quit -noprompt
