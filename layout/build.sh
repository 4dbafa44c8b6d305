#!/usr/bin/env bash
# make layout: draws kw_core in Magic (batch, the kit's rc file) from layout/kw_core.tcl, which
# sources the block scripts, and writes build/layout/kw_core.gds; then the blocks' GDS fix-up
# (layout/fix_gds.py, KLayout's Python) where one exists. The log is build/layout/magic.log.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v magic >/dev/null || { echo "layout: magic is not on PATH"; exit 1; }
mkdir -p build/layout
rm -f build/layout/*.mag build/layout/kw_core.gds build/layout/kw_core_partial.gds
cd build/layout
status=0
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    ../../layout/kw_core.tcl </dev/null >magic.log 2>&1 || status=$?
grep -h "kw_core.tcl:" magic.log || true
if [ "$status" -ne 0 ] || [ ! -s kw_core.gds ]; then
    echo "layout: Magic did not write build/layout/kw_core.gds (exit $status); the end of build/layout/magic.log:"
    tail -n 15 magic.log
    exit 1
fi
if [ -f ../../layout/fix_gds.py ]; then
    "${PYTHON_EXE:-python3}" ../../layout/fix_gds.py kw_core.gds
fi
echo "layout: build/layout/kw_core.gds written"
