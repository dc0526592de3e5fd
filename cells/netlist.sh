#!/bin/sh
# ----------------------------------------------------------------------------
# netlist.sh : SPICE netlist of a variant, block or bench schematic
# ----------------------------------------------------------------------------

set -eu

usage() { echo "usage: cells/netlist.sh ?--sim | --block | --bench? NAME" >&2; exit 2; }
die() { echo "netlist.sh: $*" >&2; exit 1; }

# --sim keeps the junction areas and perimeters of the schematic, for the
# characterisation decks; the default is the LVS form. --block netlists
# blocks/NAME/NAME.sch and --bench benches/NAME.sch.
mode=lvs
if [ $# -eq 2 ]; then
    case $1 in
        --sim)   mode=sim ;;
        --block) mode=block ;;
        --bench) mode=bench ;;
        *)       usage ;;
    esac
    shift
fi
[ $# -eq 1 ] || usage
name=$1
case $name in
    ''|*[!A-Za-z0-9_]*) die "'$name' is not a variant name" ;;
esac
family=${name%%_*}

root=$(cd "$(dirname "$0")/.." && pwd)
case $mode in
    lvs|sim)
        sch=$root/cells/$family/$name.sch
        sym=$root/cells/$family/$name.sym
        outdir=$root/build/netlist
        [ "$mode" = lvs ] || outdir=$outdir/sim
        out=$outdir/$name.spice
        [ -f "$sch" ] || die "no schematic cells/$family/$name.sch (run tclsh cells/views.tcl)"
        [ -f "$sym" ] || die "no symbol cells/$family/$name.sym (run tclsh cells/views.tcl)"
        ;;
    block)
        sch=$root/blocks/$name/$name.sch
        sym=$root/blocks/$name/$name.sym
        outdir=$root/build/netlist
        out=$outdir/$name.spice
        [ -f "$sch" ] || die "no schematic blocks/$name/$name.sch"
        [ -f "$sym" ] || die "no symbol blocks/$name/$name.sym"
        ;;
    bench)
        sch=$root/benches/$name.sch
        outdir=$root/build/bench
        out=$outdir/$name.sp
        [ -f "$sch" ] || die "no schematic benches/$name.sch"
        ;;
esac

# Ports in order: a variant's from the table, a block's from its symbol
# (xschem itself takes them from the symbol beside the schematic)
TCLSH=${TCLSH:-tclsh}
case $mode in
    lvs|sim)
        expect=$("$TCLSH" "$root/cells/views.tcl" --ports "$name") ||
            die "$name: cannot get its ports from cells/views.tcl" ;;
    block)
        expect=$(sed -n 's/^B 5 .*{name=\([A-Za-z0-9_]*\) .*/\1/p' "$sym" | tr '\n' ' ' | sed 's/ *$//')
        [ -n "$expect" ] || die "$name: its symbol has no pins" ;;
esac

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
case $mode in
    lvs|block) lvs=1 top=1 ;;
    sim)       lvs=0 top=1 ;;
    bench)     lvs=0 top=0 ;;
esac
status=0
"$XSCHEM" -n -s -q -x -r --rcfile "$XSCHEMRC" \
    --tcl "set lvs_netlist $lvs; set top_is_subckt $top; set spiceprefix 1; set undo_type memory; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$root" \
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

# A bench becomes a deck: a title line, the bench's own lines and .end. The
# subcircuits that xschem expands after them are dropped, because the cells
# come from sign-off or from the test's stand-ins.
if [ "$mode" = bench ]; then
    awk -v title="* $name : netlisted by xschem from benches/$name.sch" '
        NR == 1                      {print title; next}
        /^\* expanding   symbol:/    {exit}
        /^\.subckt /                 {exit}
        tolower($0) ~ /^[ \t]*\.end[ \t]*$/ {exit}
        {print}
        END {print ".end"}' "$raw" >"$work/clean.spice"
    grep -q '^\.control' "$work/clean.spice" || fail "the deck has no .control section"
    mv "$work/clean.spice" "$out"
    echo "${out#$root/}"
    exit 0
fi

# What xschem 3.4.7 writes in this mode: a '** sch_path:' comment, the
# .subckt line, a '*.PININFO' comment, the device lines and .ends, then for a
# block the subcircuits of its cells, which are dropped because sign-off
# takes each cell from its own netlist. Comments are fine for netgen and
# ngspice, so the rest stays. Only a bare '.end' (written when the top level
# is not a subckt) would end a deck that includes this file, so it is
# dropped should one ever appear.
awk '
    tolower($0) ~ /^[ \t]*\.end[ \t]*$/ {next}
    {print}
    /^\.ends/ {exit}' "$raw" >"$work/clean.spice"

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
