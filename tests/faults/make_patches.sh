#!/usr/bin/env bash
# types out the fault patches of this folder from the current sources
set -euo pipefail
cd "$(dirname "$0")/../.."

# typeout NAME EDIT FILE...: diff of FILEs before and after the python EDIT, under a header on stdin
typeout() {
  local name=$1 edit=$2
  shift 2
  local work
  work=$(mktemp -d)
  for file in "$@"; do
    mkdir -p "$work/a/$(dirname "$file")"
    cp "$file" "$work/a/$file"
  done
  cp -r "$work/a" "$work/b"
  python3 - "$work/b" <<<"$edit"
  {
    cat
    echo "Typed out by tests/faults/make_patches.sh."
    echo
    (cd "$work" && diff -ru a b || true)
  } > "tests/faults/$name.patch"
  rm -rf "$work"
}

typeout replica_well '
import pathlib, re, sys
root = pathlib.Path(sys.argv[1])
schematic = root / "cells/level_shift.sch"
text = schematic.read_text()
place = re.search(r"C \{sky130_fd_pr/pfet_01v8.sym\} (\S+) (\S+) .*name=M_R ", text)
x, y = float(place[1]) + 20, float(place[2])
stub = re.search(rf"N {x:g} {y:g} (\S+) {y:g} \{{lab=vref\}}\n", text)
assert stub, "body wire of M_R not found"
loop = float(stub[1])
rise = re.compile(rf"N {loop:g} {y:g} {loop:g} \S+ \{{lab=vref\}}\n")
text, count = rise.subn("", text)
assert count == 1, "body wire of M_R to vref not found"
text = text.replace(stub[0], f"N {x:g} {y:g} {loop:g} {y:g} {{lab=vin}}\n")
port = "{name=p4 lab=gnd}\n"
assert text.count(port) == 1, "gnd port not found"
text = text.replace(port, port + f"C {{iopin.sym}} {loop:g} {y:g} 0 0 {{name=p5 lab=vin}}\n")
schematic.write_text(text)
symbol = root / "cells/level_shift.sym"
symbol.write_text(symbol.read_text() + "L 7 -100 90 -80 90 {}\nB 5 -102.5 87.5 -97.5 92.5 {name=vin dir=inout}\nT {vin} -75 84 0 0 0.2 0.2 {}\n")
core = root / "spice/core.spice"
core.write_text(core.read_text().replace("xshift vref vsh vbn gnd level_shift", "xshift vref vsh vbn gnd vin level_shift"))
script = root / "layout/pair.tcl"
text = script.read_text()
join = """    rect metal1 [expr {$x - 1.33}] $bottom [expr {$x - 0.53}] [expr {$bottom + 1.0}]
"""
well = """    if {$role eq "r"} {
        lassign $pair_track(vin) y1 y2
        via1 [expr {$x - 1.215}] [expr {$y + $y1 + 0.05}] [expr {$y + $y2 - 0.05}]
    } else {
        rect metal1 [expr {$x - 1.33}] $bottom [expr {$x - 0.53}] [expr {$bottom + 1.0}]
    }
"""
assert text.count(join) == 1, "well join of pair_unit not found"
script.write_text(text.replace(join, well))
' cells/level_shift.sch cells/level_shift.sym spice/core.spice layout/pair.tcl <<'TEXT'
Deliberate test bug: the n-well of the replica M_R is tied to vin instead of its source,
in the schematic and in the layout script, where its well ring goes onto the vin track.
Its V_SG no longer tracks that of M_EA, so vout falls below the function limit.
TEXT

typeout compensation_on_vout '
import pathlib, re, sys
schematic = pathlib.Path(sys.argv[1]) / "cells/pass_array.sch"
text = schematic.read_text()
place = re.search(r"C \{sky130_fd_pr/cap_mim_m3_1.sym\} (\S+) (\S+) .*name=C_C ", text)
x, y = float(place[1]), float(place[2]) + 30
drop = re.compile(rf"N {x:g} {y:g} {x:g} \S+ \{{lab=vsense\}}\n")
wire = f"N {x:g} {y:g} {x:g} {y + 15:g} {{lab=vout}}\nC {{lab_pin.sym}} {x:g} {y + 15:g} 0 0 {{name=l9 sig_type=std_logic lab=vout}}\n"
text, count = drop.subn(wire, text)
assert count == 1, "bottom plate wire of C_C not found"
schematic.write_text(text)
' cells/pass_array.sch <<'TEXT'
Deliberate test bug: the bottom plate of C_C is returned to vout instead of the sense line.
The path through C_C and M_CN then never crosses the Tian probe of the stab bench.
TEXT

typeout merged_wells '
import pathlib, sys
script = pathlib.Path(sys.argv[1]) / "layout/pair.tcl"
text = script.read_text()
loop = """        pair_unit [lindex $pair_names $i] [lindex $pair_order $i] [expr {$first + $i * $pair_pitch}] $y
    }
"""
well = """    rect nwell [expr {$first + $pair_pitch - 1.48}] [expr {$y - $pair_w / 2.0 - 0.92}] \\
        [expr {$first + ($count - 2) * $pair_pitch + 1.48}] [expr {$y + $pair_w / 2.0 + 0.92}]
"""
assert text.count(loop) == 1, "unit loop of pair_row not found"
script.write_text(text.replace(loop, loop + well))
' layout/pair.tcl <<'TEXT'
Deliberate test bug: one n-well is drawn under M_EA1 to M_EA4 and M_R instead of an island for each unit.
The wells of M_EA (on vsense) and of M_R (on vref) then join, which shorts vsense to vref.
TEXT

typeout bias_ground_ref '
import pathlib, re, sys
schematic = pathlib.Path(sys.argv[1]) / "cells/bias.sch"
text = schematic.read_text()
place = re.search(r"C \{sky130_fd_pr/cap_mim_m3_1.sym\} (\S+) (\S+) .*name=C_FP ", text)
x, y = float(place[1]), float(place[2]) - 30
wire = re.compile(rf"N {x:g} \S+ {x:g} {y:g} \{{lab=vin\}}\n")
text, count = wire.subn(f"N {x:g} {y:g} {x:g} {y - 40:g} {{lab=gnd}}\nC {{lab_pin.sym}} {x:g} {y - 40:g} 0 1 {{name=l60 sig_type=std_logic lab=gnd}}\n", text)
assert count == 1, "vin plate wire of C_FP not found"
schematic.write_text(text)
' cells/bias.sch <<'TEXT'
Deliberate test bug: the vbp filter capacitor C_FP returns to gnd instead of vin.
vbp then follows ground, not vin, so supply ripple reaches the gate of M_B2 and the pass gate,
and the rejection at 100 kHz falls.
TEXT

typeout gate_pullup '
import pathlib, re, sys
root = pathlib.Path(sys.argv[1])
schematic = root / "cells/cafvf_loop.sch"
text = schematic.read_text()
for name in ("M_UO", "M_VO"):
    place = re.search(rf"C \{{sky130_fd_pr/pfet_01v8_lvt.sym\}} (\S+) (\S+) .*name={name} ", text)
    assert place, f"{name} not found"
    x, y = float(place[1]) + 20, float(place[2]) + 30
    riser = re.search(rf"N {x:g} {y:g} {x:g} (\S+) \{{lab=gate\}}\n", text)
    assert riser, f"drain wire of {name} not found"
    end = float(riser[1])
    label = re.compile(rf"(C \{{lab_pin.sym\}} {x:g} {end:g} .*)lab=gate\}}")
    text, count = label.subn(r"\1lab=vin}", text)
    assert count == 1, f"gate label of {name} not found"
    text = text.replace(riser[0], riser[0].replace("lab=gate", "lab=vin"))
schematic.write_text(text)
script = root / "layout/mirrors.tcl"
text = script.read_text()
for row, faulty in (("    M_UO  {um ul gate vin}\n", "    M_UO  {um ul vin vin}\n"),
                    ("    M_VO  {vm vin gate vin}\n", "    M_VO  {vm vin vin vin}\n")):
    assert text.count(row) == 1, f"nets of {row.split()[0]} not found"
    text = text.replace(row, faulty)
script.write_text(text)
' cells/cafvf_loop.sch layout/mirrors.tcl <<'TEXT'
Deliberate test bug: the drains of the pull-ups M_UO and M_VO go to vin instead of the pass gate,
in the schematic and in the layout script. After a load release or a rising supply edge the gate
is then lifted only by M_B2's current through the cascode, so the output overshoots further.
TEXT

typeout floor_well '
import pathlib, re, sys
root = pathlib.Path(sys.argv[1])
schematic = root / "cells/cafvf_loop.sch"
text = schematic.read_text()
place = re.search(r"C \{sky130_fd_pr/pfet_01v8.sym\} (\S+) (\S+) .*name=M_FL ", text)
assert place, "M_FL not found"
x, y = float(place[1]) + 20, float(place[2])
stub = re.compile(rf"N {x:g} {y:g} (\S+) {y:g} \{{lab=vin\}}\nC \{{lab_pin.sym\}} (\S+) {y:g} (.*)lab=vin\}}\n")
text, count = stub.subn(rf"N {x:g} {y:g} \1 {y:g} {{lab=vsense}}\nC {{lab_pin.sym}} \2 {y:g} \3lab=vsense}}\n", text)
assert count == 1, "body wire of M_FL to vin not found"
schematic.write_text(text)
script = root / "layout/mirrors.tcl"
text = script.read_text()
row = "    M_FL  {gate vsense a vin}\n"
assert text.count(row) == 1, "nets of M_FL not found"
script.write_text(text.replace(row, "    M_FL  {gate vsense a vsense}\n"))
' cells/cafvf_loop.sch layout/mirrors.tcl <<'TEXT'
Deliberate test bug: the n-well of the dropout floor M_FL is tied to its source on vsense instead of vin,
in the schematic and in the layout script. At rest its threshold is then lower by the body effect of the
pass device's V_SD, and its current carries the supply into node a at fast transistors with high passives.
TEXT
