proc fail {message} {
  puts stderr "extract_cell.tcl: $message"
  exit 1
}

# inputs from extract.sh
foreach name {EXTRACT_CELL EXTRACT_LAYOUT EXTRACT_OUTPUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set cell $::env(EXTRACT_CELL)
set layout $::env(EXTRACT_LAYOUT)
set output $::env(EXTRACT_OUTPUT)

# load of a missing file silently creates an empty cell
if {![file readable $layout]} {
  fail "$cell: layout $layout not readable"
}

if {[catch {
  load $layout
  if {[cellname list self] ne $cell} {
    error "loaded [cellname list self], expected $cell"
  }
  select top cell

  # the .ext file goes to the run folder, never next to the kit layout
  extract path [pwd]
  extract style "ngspice()"
  extract do capacitance
  extract do coupling
  extract no resistance
  extract no length
  extract all

  ext2spice format ngspice
  ext2spice hierarchy off
  ext2spice subcircuits top on
  ext2spice merge none
  ext2spice extresist off
  ext2spice rthresh infinite
  # the default threshold of 2 fF drops most of a cell's capacitors; below
  # 1 aF magic prints a bare 0, so that is the floor
  ext2spice cthresh 0.001
  ext2spice scale off
  ext2spice renumber on
  ext2spice -o $output
} message]} {
  fail "$cell: $message"
}

if {![file exists $output] || [file size $output] == 0} {
  fail "$cell: ext2spice wrote no $output"
}
quit -noprompt
