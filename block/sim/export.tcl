foreach lib $::env(SIM_LIBS) {
  read_liberty $lib
}
read_db $::env(SIM_ODB)
read_sdc $::env(SIM_SDC)

if { $::env(SIM_SPEF) != "" } {
  read_spef $::env(SIM_SPEF)
  set_propagated_clock [all_clocks]
}

# PLAIN INSTANCE NAMES
# Icarus cannot find an SDF instance whose escaped name holds a bracket or a
# dot, so every such instance is renamed in this copy of the design.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] } {
    continue
  }
  regsub -all {[^A-Za-z0-9_]} $name _ plain
  set unique $plain
  set count 0
  while { [$block findInst $unique] != "NULL" } {
    incr count
    set unique ${plain}_$count
  }
  $inst rename $unique
}

# PHYSICAL CELLS
set physical_only {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { [regexp {^sg13g2_(fill|decap)_} [$master getName]] } {
      lappend physical_only [$master getName]
    }
  }
}

write_verilog -remove_cells $physical_only $::env(SIM_NETLIST)
write_sdf -include_typ -no_timestamp $::env(SIM_SDF)
