# wldec: flat R and C extraction of a routed GDS for the access simulation
# magic -dnull -noconsole -rcfile <kit magicrc> block/wldec/extract.tcl, with HFO_GDS and HFO_OUT
# set, and HFO_LEAVE_OUT naming the cells to drop (glob patterns, for example sg13g2_decap_*)
set gds $env(HFO_GDS)
set out [file normalize $env(HFO_OUT)]
set leave_out [expr {[info exists env(HFO_LEAVE_OUT)] ? $env(HFO_LEAVE_OUT) : ""}]
file mkdir $out

gds read $gds
load wldec

# Decap and fill cells carry no switching current under the bench's ideal supply, and they are
# most of the block's devices, so the access runs leave them out.
set dropped 0
select top cell
foreach instance [instance list children] {
  set cell [instance list celldef $instance]
  foreach pattern $leave_out {
    if {[string match $pattern $cell]} {
      select cell $instance
      delete
      incr dropped
      break
    }
  }
}
set log [open $out/left_out.txt w]
puts $log "$dropped instances of $leave_out left out"
close $log

# instance boxes, which tie Magic's instance names to the DEF's
set boxes [open $out/instances.txt w]
select top cell
foreach instance [instance list children] {
  select cell $instance
  puts $boxes "$instance [box values]"
}
close $boxes

# flat, so that each cell's pin labels name the nodes where its pins meet the routing
flatten wldec_flat
load wldec_flat
select top cell
cellname delete wldec
cellname rename wldec_flat wldec

extract path $out
extract all
ext2sim labels on
ext2sim -p $out -o $out/wldec.sim

# The supplies stay lumped: the bench drives them from ideal sources.
extresist tolerance 10
extresist ignore VDD
extresist ignore VSS
extresist all

# ext2spice maps every label of a net to its port name, which would join both ends of a word
# line's resistor, so the aliases are dropped and each pin label keeps its own node
set file $out/wldec.ext
set channel [open $file]
set text [read $channel]
close $channel
regsub -all -line {^equiv .*\n} $text {} text
set channel [open $file w]
puts -nonewline $channel $text
close $channel

ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p $out -o $out/wldec.spice
quit -noprompt
