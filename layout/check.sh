#!/bin/sh
set -u
cell=$1
dir=build/layout
rm -f "$dir/$cell.log" "$dir/${cell}_extracted.spice" "$dir/${cell}_lvs.spice" "$dir/${cell}_lvs.out"

# MAGIC DRC AND EXTRACTION
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" layout/check.tcl "$cell" \
    > "$dir/$cell.log" 2>&1
if ! grep -q "^$cell: 0 Magic DRC errors" "$dir/$cell.log"; then
    grep -A20 "Magic DRC errors" "$dir/$cell.log" || echo "$cell: Magic DRC did not run, see $dir/$cell.log"
    exit 1
fi

# NETGEN
# netgen wants the generic res_high_po with its width, and the shorted dummy units gone; the
# schematic side is every cell file, for gl_rx's blocks
sed -E -e '/^X[0-9]+ VSS VSS VSS sky130_fd_pr__res_high_po/d' \
    -e 's/sky130_fd_pr__res_high_po_([0-9])p([0-9]+) (.*)/sky130_fd_pr__res_high_po \3 w=\1.\2/' \
    "$dir/${cell}_extracted.spice" > "$dir/${cell}_lvs.spice"
cat cells/*.spice > "$dir/cells.spice"
netgen -batch lvs "$dir/${cell}_lvs.spice ${cell}_flat" "$dir/cells.spice $cell" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$dir/${cell}_lvs.out" > "$dir/${cell}_netgen.log" 2>&1

# A leaf of wiring alone (gl_wires) holds no device, and netgen checks only its pins: each port
# must also be one piece of metal of its own, so every node that Magic found is a port, once.
if grep -q "has no elements" "$dir/${cell}_lvs.out"; then
    if grep -q "^Cell pin lists are equivalent" "$dir/${cell}_lvs.out" &&
            awk '$1 == "port" {port[$2] = 1} $1 == "node" {node[$2] = 1}
                 END {for (n in node) if (!(n in port)) exit 1; for (p in port) if (!(p in node)) exit 1}' \
                "$dir/${cell}_flat.ext"; then
        echo "$cell: 0 Magic DRC errors, no device; netgen: its pins match; each port one net of its own"
        exit 0
    fi
    echo "$cell: 0 Magic DRC errors, no device; its pins differ, two ports share a net or a piece is unlabelled"
    echo "  see $dir/${cell}_lvs.out and $dir/${cell}_flat.ext"
    exit 1
fi
if grep -q "^Final result: Circuits match uniquely" "$dir/${cell}_lvs.out" &&
        ! grep -q "Property errors were found" "$dir/${cell}_lvs.out"; then
    echo "$cell: 0 Magic DRC errors, netgen match"
    exit 0
fi
echo "$cell: 0 Magic DRC errors, netgen MISMATCH ($dir/${cell}_lvs.out):"
grep -A4 -E "^Netlists (do not match|match uniquely with property errors)" "$dir/${cell}_lvs.out" ||
    echo "  netgen gave no result, see $dir/${cell}_netgen.log"
exit 1
