Benco oscillator operating point for the later decks' node sets

.include header.spice
.include netlist.spice
.include stdcells.spice
.options method=trap

.include osc_subsystem.sp

.control
set num_threads=1

* Codes and the listing's file, written by the bench
.include points.spice

set index = 1
.include osc_codes.sp
op
print all > $listing
.endc
.end
