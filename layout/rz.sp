* Rz as drawn (extracted from the GDS) against the schematic's stage 2 resistor, at tt
.include build/layout/coupling/rz.spice

vdrawn a 0 1
xdrawn a 0 0 rz_drawn
vschematic b 0 1
xschematic b 0 0 rz_schematic

.control
op
let drawn = -1 / i(vdrawn)
let schematic = -1 / i(vschematic)
let error_pct = 100 * (drawn / schematic - 1)
echo "rz drawn $&drawn ohm, schematic $&schematic ohm, $&error_pct %"
.endc
.end
