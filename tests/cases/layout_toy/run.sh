#!/bin/sh
# Layout toy check

set -e
root=$(cd "$(dirname "$0")/../../.." && pwd)
cd "$root"

# Draw the toy cell and write its GDS
mkdir -p build
echo "layout_toy: drawing with Magic"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    tests/cases/layout_toy/layout_toy.tcl > build/layout_toy.magic.log 2>&1 || {
    cat build/layout_toy.magic.log
    echo "layout_toy: Magic failed"
    exit 1
}
grep '^riot-layout:' build/layout_toy.magic.log

# Draw a cell that holds the toy as a block, with its LEF
echo "block_toy: drawing with Magic"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    tests/cases/layout_toy/block_toy.tcl > build/block_toy.magic.log 2>&1 || {
    cat build/block_toy.magic.log
    echo "block_toy: Magic failed"
    exit 1
}
grep '^riot-layout:' build/block_toy.magic.log

# Judge DRC, LVS, extraction and the LEF
echo "layout_toy: running signoff"
signoff run tests/cases/layout_toy/layout_toy.toml --only drc,lvs,pex,lef
