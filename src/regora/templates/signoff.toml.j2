# Sign-off of {{ title }}, written by `{{ command }}` from {{ spec_path }}; do not edit, size again.
# Its specification plus the cells and faults built so far. Only a last line SIGNOFF PASS is
# signed off; what is not built yet stands in signoff/pending.
include = "signoff/{{ name }}.limits.toml"
{%- if variant %}
name = "vco-{{ name }}"
{%- endif %}

[library]
cells = ["dcell", "ring"]
layout = "{{ gds }}/{cell}.gds"          # made by `{{ make }} gds` from {{ design }}
schematic = "{{ netlists }}/{cell}.spice"       # made by `{{ make }} netlist` from {{ netlist_source }}
parasitics = "rc"

[[cell]]
name = "dcell"
ports = "inp inn outp outn vg vbn VDD VSS"

[[cell]]
name = "ring"
ports = "outp outn vg vbn vbn5 VDD VSS"

# Faults of architecture section 8 built so far; the others stand in signoff/pending.
[[fault]]
name = "poly_spacing"
patch = "tests/faults/poly_spacing.patch"
build = "{{ make }} gds"
fails = "drc"

[[fault]]
name = "ring_open"
patch = "tests/faults/ring_open.patch"
build = "{{ make }} gds"
fails = "lvs:ring"

[[fault]]
name = "outputs_shorted"
patch = "tests/faults/outputs_shorted.patch"
build = "{{ make }} gds"
fails = "lvs:ring"

# The model's own test stands in for a bench: PYTHONPATH=src makes the copy's package the one
# imported, ahead of the editable install, which points at this tree.
[[fault]]
name = "drop_2n"
patch = "tests/faults/drop_2n.patch"
command = "PYTHONPATH=src .venv/bin/python -m pytest -q -p no:cacheprovider tests/test_model.py -k hand_calculation"
says = "f is not 1/(2 N td)"
