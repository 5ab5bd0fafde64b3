Benco oscillator points, each started by a kick of the tank

.include header.spice
.include netlist.spice
.include stdcells.spice
.options method=trap

.include osc_subsystem.sp

* Operating point of an earlier run and the tank's kick, written by the bench
.include start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Codes, run lengths, saved vectors and output files, written by the bench
.include points.spice
save $saves

* Run each point from the kick
* The probe columns go to the nets file with the nets, because they are
* device quantities and not node voltages.
set index = 1
foreach file $files
  .include osc_codes.sp
  tran $steps[$index] $stops[$index] 0 $steps[$index]
  wrdata $file $vectors
  set columns = ( $nets )
  set probe = 1
  foreach column $probe_columns
    let $column = $probe_vectors[$probe]
    set columns = ( $columns $column )
    let next = $probe + 1
    set probe = "$&next"
  end
  if $#columns > 0
    wrdata $nets_files[$index] $columns
  end
  destroy all
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
