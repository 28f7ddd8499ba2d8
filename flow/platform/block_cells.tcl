# Cells the flow would not place by itself, added after the floorplan

set block [ord::get_db_block]
set db [ord::get_db]

# An antenna diode on every input port
set diode [$db findMaster ep12_diode_2]
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] != "INPUT" } {
    continue
  }
  set name [string map {[ _ ] ""} [$bterm getName]]
  set inst [odb::dbInst_create $block $diode "port_diode_$name"]
  [$inst findITerm DIODE] connect [$bterm getNet]
}
puts "Placed an ep12_diode_2 on each input port"

# One instance of each physical-only cell that the filler list leaves out
foreach master $::env(FIXED_PHYSICAL_CELLS) {
  odb::dbInst_create $block [$db findMaster $master] "fixed_$master"
  puts "Placed one fixed $master"
}
