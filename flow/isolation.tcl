# ============================================================================
# isolation.tcl  isolation cells of the routed netlist
# ============================================================================

read_db $::env(TALLY_ODB)

# ----------------------------------------------------------------------------
# Kit isolation cells and the drivers of their enables
# ----------------------------------------------------------------------------
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![string match sky130_fd_sc_hd__lpflow_inputiso* $master]} {
        continue
    }
    puts "isolation cell [$inst getName] $master [$inst getPlacementStatus]"

    set enable [$inst findITerm SLEEP_B]
    if {$enable eq "NULL"} {
        continue
    }
    set driver "none none none"
    set net [$enable getNet]
    if {$net ne "NULL"} {
        foreach term [$net getITerms] {
            if {[$term isOutputSignal]} {
                set source [$term getInst]
                set driver "[$source getName] [[$source getMaster] getName] [$source getPlacementStatus]"
            }
        }
    }
    puts "isolation enable [$inst getName] $driver"
}

puts "isolation end"
