#!/bin/sh
# ----------------------------------------------------------------------------
# netlist.sh : SPICE netlist of one variant from its schematic
# ----------------------------------------------------------------------------

set -eu

usage() { echo "usage: cells/netlist.sh ?--sim? NAME" >&2; exit 2; }
die() { echo "netlist.sh: $*" >&2; exit 1; }

# --sim keeps the junction areas and perimeters of the schematic, for the
# characterisation decks; the default is the LVS form
mode=lvs
if [ $# -eq 2 ] && [ "$1" = "--sim" ]; then
    mode=sim
    shift
fi
[ $# -eq 1 ] || usage
name=$1
case $name in
    ''|*[!A-Za-z0-9_]*) die "'$name' is not a variant name" ;;
esac
family=${name%%_*}

root=$(cd "$(dirname "$0")/.." && pwd)
sch=$root/cells/$family/$name.sch
sym=$root/cells/$family/$name.sym
outdir=$root/build/netlist
[ "$mode" = lvs ] || outdir=$outdir/sim
out=$outdir/$name.spice

[ -f "$sch" ] || die "no schematic cells/$family/$name.sch (run tclsh cells/views.tcl)"
[ -f "$sym" ] || die "no symbol cells/$family/$name.sym (run tclsh cells/views.tcl)"

# Ports of the variant, in order, from the table (xschem itself takes them
# from the symbol beside the schematic)
TCLSH=${TCLSH:-tclsh}
expect=$("$TCLSH" "$root/cells/views.tcl" --ports "$name") ||
    die "$name: cannot get its ports from cells/views.tcl"

# The kit's xschemrc reads PDK_ROOT and, when it is unset, stops halfway with
# a Tcl error yet xschem still exits 0: always hand it one.
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PDK=${PDK:-sky130A}
export PDK_ROOT PDK
XSCHEMRC=${XSCHEMRC:-$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc}
XSCHEM=${XSCHEM:-xschem}
[ -f "$XSCHEMRC" ] || die "no xschemrc at $XSCHEMRC (set PDK_ROOT or XSCHEMRC)"

# Some xschem runs exit 1 with no netlist when HOME has no .xschem folder,
# so make sure there is one (HOME may be a new empty folder, as in CI)
: "${HOME:?HOME must be set}"
mkdir -p "$HOME/.xschem"

mkdir -p "$outdir"
rm -f "$out"
work=$(mktemp -d "$outdir/.$name.XXXXXX")
trap 'rm -rf "$work"' EXIT
trap 'exit 1' HUP INT TERM
log=$work/xschem.log

# -n netlist, -s SPICE, -x no X display, -q quit when done, -r no readline
# (xschem otherwise closes stdout and stderr when they are not a terminal).
# lvs_netlist: devices use the kit's lvs_format (L W nf m, no simulation-only
# area terms) and the top level comes out as a .subckt (top_is_subckt), with
# ports in the order of the symbol beside the schematic.
# undo_type memory: no undo files, safe when several netlists run at once.
# bespice_listen_port: the kit's rc opens TCP port 2022 otherwise.
lvs=1
[ "$mode" = lvs ] || lvs=0
status=0
"$XSCHEM" -n -s -q -x -r --rcfile "$XSCHEMRC" \
    --tcl "set lvs_netlist $lvs; set top_is_subckt 1; set spiceprefix 1; set undo_type memory; set bespice_listen_port {}" \
    -o "$work" -N "$name.spice" "$sch" >"$log" 2>&1 || status=$?

fail() {
    echo "netlist.sh: $name: $*" >&2
    sed 's/^/  xschem: /' "$log" >&2
    exit 1
}

[ "$status" -eq 0 ] || fail "xschem exited with status $status"
raw=$work/$name.spice
[ -s "$raw" ] || fail "xschem wrote no netlist"
if grep -E -q 'Tcl_AppInit\(\) error|Symbol not found|unable to open' "$log"; then
    fail "xschem reported an error"
fi
if grep -q 'IS MISSING' "$raw"; then
    fail "the netlist has missing devices"
fi

# What xschem 3.4.7 writes in this mode: a '** sch_path:' comment, the
# .subckt line, a '*.PININFO' comment, the device lines and .ends. Comments are
# fine for netgen and ngspice, so all of it stays. Only a bare '.end' (written
# when the top level is not a subckt) would end a deck that includes this file,
# so it is dropped should one ever appear.
awk 'tolower($0) !~ /^[ \t]*\.end[ \t]*$/' "$raw" >"$work/clean.spice"

# The .subckt line (with any '+' continuation) must give these ports in order
got=$(awk '
    /^\.subckt / {line = $0; on = 1; next}
    on && /^\+/  {line = line " " substr($0, 2); next}
    on           {exit}
    END          {print line}' "$work/clean.spice" | tr -s ' \t' '  ' | sed 's/ *$//')
[ "$got" = ".subckt $name $expect" ] ||
    fail "subckt line '$got' does not match '.subckt $name $expect'"
grep -q '^\.ends' "$work/clean.spice" || fail "the netlist has no .ends"

mv "$work/clean.spice" "$out"
echo "${out#$root/}"
