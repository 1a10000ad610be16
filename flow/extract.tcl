set results $::env(FLOW_RESULTS)
set output $::env(EXTRACTION_DIR)
set cell_library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set top gray_to_binary

# KIT CELLS
# Each cell is loaded from the kit's Magic layout before the GDS is read, so
# that the GDS copy is skipped and the kit's pins and devices are extracted.
set def_file [open $results/6_final.def]
set masters [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $def_file]]]
close $def_file
addpath $cell_library
foreach master $masters {
    if {![file exists $cell_library/$master.mag]} {
        puts stderr "no kit layout for $master"
        exit 1
    }
    load $master -silent
}

# ROUTED LAYOUT
gds noduplicates true
gds read $results/6_final.gds
load $top

# PORTS
# Magic makes a port of each pin text that sits on its pin shape. The
# wrapper below checks that every one of these came through.
set ports {clk rst_n pd gray[4] gray[3] gray[2] gray[1] gray[0]
           code[4] code[3] code[2] code[1] code[0] VDD VSS}

# EXTRACTION
cellname rename $top ${top}_layout

# Every .ext file goes to the output folder, since Magic would otherwise
# write one beside each kit layout.
file mkdir $output
cd $output
extract path $output
extract style ngspice()
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy on
ext2spice -o ${top}_layout.spice ${top}_layout

# WRAPPER
# The owner's decks take the ports in this order, without brackets. Each port
# must reach a device or an instance in the layout, so that none floats.
set layout_file [open ${top}_layout.spice]
set netlist [read $layout_file]
close $layout_file
if {![regexp {\n\.subckt gray_to_binary_layout ([^\n]*(?:\n\+[^\n]*)*)\n(.*?)\n\.ends} \
        $netlist -> header body]} {
    puts stderr "no subcircuit ${top}_layout in ${top}_layout.spice"
    exit 1
}
set layout_ports [regsub -all {\n\+} $header { }]
set body_lines [lsearch -all -inline -regexp [split [regsub -all {\n\+} $body { }] "\n"] {^X}]
set connections {}
foreach port $ports {
    if {[lsearch -exact $layout_ports $port] < 0} {
        puts stderr "port $port missing from the extraction"
        exit 1
    }
    set pattern "(^|\\s)[regsub -all {[][]} $port {\\&}](\\s|$)"
    if {[lsearch -regexp $body_lines $pattern] < 0} {
        puts stderr "port $port reaches no device"
        exit 1
    }
}
if {[llength $layout_ports] != [llength $ports]} {
    puts stderr "unexpected ports in the extraction: $layout_ports"
    exit 1
}
foreach port $layout_ports {
    lappend connections [string tolower [regsub -all {[][]} $port {}]]
}
set wrapper [open ${top}.spice w]
puts $wrapper $netlist
puts $wrapper ".subckt $top clk rst_n pd gray4 gray3 gray2 gray1 gray0 code4 code3 code2 code1 code0 vdd vss"
puts $wrapper "xlayout $connections ${top}_layout"
puts $wrapper ".ends $top"
close $wrapper
quit -noprompt
