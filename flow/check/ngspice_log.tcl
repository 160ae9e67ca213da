# The lines of an ngspice log that tell of an error, a warning, a failed
# measurement or an aborted run ("Timestep too small", after which the
# measurements taken before the stop still print). One warning is the kit's
# and is not counted: BSIM4's parameter check of the kit's ss section finds
# Eta0 negative in nshort_model.48 (the nfet_01v8 bin of W 0.42-0.55 um,
# L 0.15-0.18 um), "Warning: Eta0 = -0.0286127 is negative.", right after
# the line "Checking parameters for BSIM 4.5 model INSTANCE:nshort_model.48";
# the model is used as the kit gives it. The same warning from any other
# model counts.
# Read by the characterizer, the re-simulation gate and the study check.

namespace eval ngspice_log {}

proc ngspice_log::problems {text} {
    set problems {}
    set previous ""
    foreach line [split $text \n] {
        if {[regexp {(?:[Ee]rror|[Ww]arning|failed|[Tt]imestep too small|aborted)} $line]
                && !([regexp {^Warning: Eta0 = -[0-9.e+-]+ is negative\.$} $line]
                     && [regexp {^Checking parameters for BSIM 4\.5 model \S+:nshort_model\.48$} $previous])} {
            lappend problems $line
        }
        if {[string trim $line] ne ""} {
            set previous $line
        }
    }
    return $problems
}
