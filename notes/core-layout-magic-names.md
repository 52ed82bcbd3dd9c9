# Magic refused the via3 layer of the core script

The first batch run of layout/core.tcl wrote every cell but printed "Unrecognized layer:
m4contact" for each via between metal3 and metal4, so no metal3 track reached the metal4
spine or the capacitor drops. Magic's sky130A technology names that contact via3 (also v3);
m2contact and m3contact are valid names for via1 and via2, and mcon for the local
interconnect contact. The script paints via3. Magic carries on after such a message, so
`make core-layout` now fails when build/layout/magic.log holds an error, an unrecognized
or unknown name, or the script's own warning of two stubs that touch.
