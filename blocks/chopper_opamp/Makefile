# chopper_opamp sign-off steps; each fails (non-zero) on a miss. Run from anywhere.
ROOT  := $(abspath ../..)
PY    := $(ROOT)/.venv/bin/python
FORM  ?= short
FLOW   = cd $(ROOT) && $(PY) -m chopflow.flow --block chopper_opamp --form $(FORM) --step

.PHONY: signoff netlist sim_schematic layout drc_klayout drc_magic extract rc_proof lvs sim_extracted \
        predict_current_noise noise_schematic noise_extracted \
        offset_schematic offset_extracted current_noise_schematic current_noise_extracted \
        input_conductance_schematic input_conductance_extracted summary

signoff:       ; $(FLOW) signoff
netlist:       ; $(FLOW) netlist
sim_schematic: netlist ; $(FLOW) sim_schematic
layout:        ; $(FLOW) layout
drc_klayout:   layout ; $(FLOW) drc_klayout
drc_magic:     layout ; $(FLOW) drc_magic
extract:       netlist layout ; $(FLOW) extract
# the reduced RC view against the full one (open-loop benches, tt)
rc_proof:      extract ; $(FLOW) rc_proof
lvs:           netlist extract ; $(FLOW) lvs
sim_extracted: extract ; $(FLOW) sim_extracted
# use case 1: input current noise predicted from the schematic (before layout)
predict_current_noise: netlist ; $(FLOW) predict_current_noise
# chopped noise: device noise sized from .noise, played in transient (chopflow/noise_sources.py)
noise_schematic: netlist ; $(FLOW) noise_schematic
noise_extracted: netlist extract ; $(FLOW) noise_extracted
# residual offset: fixed-seed mismatch Monte Carlo of the chopped loop (spec's run counts)
offset_schematic: netlist ; $(FLOW) offset_schematic
offset_extracted: extract ; $(FLOW) offset_extracted
# use case 2: the input current noise measured on the R_S || C_S bench (current_noise_bench.py),
# judged against use case 1's prediction
current_noise_schematic: netlist predict_current_noise ; $(FLOW) current_noise_schematic
current_noise_extracted: netlist extract predict_current_noise ; $(FLOW) current_noise_extracted
# the input's dynamic conductance G_IN and the input bias current: the pins' mean currents
# against their differential at the switching instants, closed loop at gain 10 (input_conductance.py)
input_conductance_schematic: netlist ; $(FLOW) input_conductance_schematic
input_conductance_extracted: extract ; $(FLOW) input_conductance_extracted
summary:       ; $(FLOW) summary
