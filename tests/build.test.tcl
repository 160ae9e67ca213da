# The build, first of all cases (tests/run.tcl reads this file first): the
# layout from source, then every file the gates read in one make
# (signoff-inputs), so that the simulations run side by side once.
case build.gds {make gds pex}
case build.signoff_inputs {make signoff-inputs}
