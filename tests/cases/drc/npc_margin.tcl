# Draws one poly contact at (X, Y) in an empty imsac__inv_1 frame (three
# sites), for the cases of imsac::poly_contact's refusal in tests/drc.test.tcl.
# env: X, Y (um).
source [file join [file dirname [info script]] .. .. .. flow magic cell.tcl]
imsac::begin inv_1
imsac::poly_contact $env(X) $env(Y)
puts "imsac: done"
quit -noprompt
