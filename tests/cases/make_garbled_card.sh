#!/bin/sh
# Writes garbled_7nm_TT_u0.pm: the kit's nmos_rvt and pmos_rvt cards with u0 renamed uo.
set -eu
source_card="$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
target="$(dirname "$0")/garbled_7nm_TT_u0.pm"

{
  echo "* Generated from the kit's 7nm_TT.pm by tests/cases/make_garbled_card.sh with u0 renamed uo"
  awk '/^\.model/ { seen = 1; keep = ($2 == "nmos_rvt" || $2 == "pmos_rvt") } !seen || keep' "$source_card" |
    sed 's/\<u0\>/uo/g'
} > "$target"
