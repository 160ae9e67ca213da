# What a functional simulation reads back from ngspice about the run itself,
# written into both the simulation's decks (flow/sim/run.tcl) and each
# corner's reference run (flow/sim/reference.tcl), so that the check
# (flow/sim/check.tcl) can tell at what corner ngspice ran:
#   temperature   ngspice's circuit temperature (temper), C
#   supply        the vpwr node, V
#   nfet_current, pfet_current  the drain current of one nfet and one pfet
#                 of the template's models (sim_probe_width x device_length),
#                 fully on between vpwr and vgnd, A: the model section's
#                 figure at that temperature and supply.
# Each is measured at time `at` of a transient run and echoed as
# "imsac_run QUANTITY VALUE".
namespace eval probe {}

proc probe::quantities {} {
    return {temperature supply nfet_current pfet_current}
}

# Netlist lines; the deck has vpwr at the supply and vgnd at 0.
proc probe::elements {} {
    set size "w=[template::get sim_probe_width] l=[template::get device_length]"
    return [list \
        "Bimsac_temperature imsac_temperature 0 V=temper" \
        "Vimsac_probe_nfet vpwr imsac_probe_nfet 0" \
        "Ximsac_probe_nfet imsac_probe_nfet vpwr vgnd vgnd [template::get nfet_model] $size" \
        "Vimsac_probe_pfet imsac_probe_pfet vgnd 0" \
        "Ximsac_probe_pfet imsac_probe_pfet vgnd vpwr vpwr [template::get pfet_model] $size"]
}

# Control lines, after the transient run.
proc probe::measures {at} {
    set lines {}
    foreach quantity [quantities] vector {v(imsac_temperature) v(vpwr) i(vimsac_probe_nfet) i(vimsac_probe_pfet)} {
        lappend lines "meas tran run_$quantity find $vector at=$at" \
            "echo \"imsac_run $quantity \$&run_$quantity\""
    }
    return $lines
}
