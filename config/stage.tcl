# current surfaces of the stage model: input and output steps (V) at 1.8 V, scaled with the supply, and
# the reach of the output axis beyond each rail as a share of the supply, since table2D holds its edge
# value outside its axes and the node overshoots the rails while the ramp couples into it
set stage_surface {input_step 0.025 output_step 0.025 reach 0.3333 at_supply 1.8}

# stage decks run tighter than the arc decks: at reltol 1e-4 a point moved by up to 0.35 of the bound
set stage_options {reltol 1e-6}

# search of the node capacitance C and the input coupling Cc (F), and its iteration count
set stage_fit {low 1e-18 high 1e-12 coupling_low 1e-18 coupling_high 1e-13 iterations 30}

# the scaled entry's form and anchor rule, fixed on the selection corner before any written corner is
# proven; candidates are every form with every rule
set stage_forms {additive carried model}
set anchor_rules {plan three}
set stage_choice {form additive rule three}
