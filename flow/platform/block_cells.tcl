# Cells the flow would not place by itself, added after the floorplan

set block [ord::get_db_block]
set db [ord::get_db]

# An antenna diode on every input port but the clock's. CTS counts a diode on the
# clock net as a sink and moves it behind a clock buffer, away from the port.
set clock_ports {}
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    lappend clock_ports [get_full_name $source]
  }
}
set diode [$db findMaster ep12_diode_2]
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] != "INPUT" || [$bterm getName] in $clock_ports } {
    continue
  }
  set name [string map {[ _ ] ""} [$bterm getName]]
  set inst [odb::dbInst_create $block $diode "port_diode_$name"]
  [$inst findITerm DIODE] connect [$bterm getNet]
}
puts "Placed an ep12_diode_2 on each input port but [join $clock_ports {, }]"

# One instance of each physical-only cell that the filler list leaves out
foreach master $::env(FIXED_PHYSICAL_CELLS) {
  odb::dbInst_create $block [$db findMaster $master] "fixed_$master"
  puts "Placed one fixed $master"
}
