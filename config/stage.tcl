# current surfaces of the stage model: input and output steps (V) at 1.8 V, scaled with the supply, and
# the reach of the output axis beyond each rail as a share of the supply, since table2D holds its edge
# value outside its axes and the node overshoots the rails while the ramp couples into it. A stage with a
# second node takes node_step on its input, output and node axes, the node axis with the output's reach
set stage_surface {input_step 0.025 output_step 0.025 reach 0.3333 at_supply 1.8 node_step 0.05}

# stage decks run tighter than the arc decks: at reltol 1e-4 a point moved by up to 0.35 of the bound
set stage_options {reltol 1e-6}

# search of the node capacitance C and the input coupling Cc (F), and its iteration count
set stage_fit {low 1e-18 high 1e-12 coupling_low 1e-18 coupling_high 1e-13 iterations 30}

# the scaled entry's form and anchor rule, fixed on the selection corner before any written corner is
# proven; candidates are every form with every rule
set stage_forms {additive carried model}
set anchor_rules {plan three}
set stage_choice {form carried rule plan}

# arcs whose stages take their series nodes as second nodes, by cell, each {output group pin edge state};
# fixed on the selection corner, where an arc takes it if its one-node worst reference misfit is over
# second_node_above of the bound and the second node lowers it by more than second_node_margin
set second_node {
  nand2_1 {
    {Y 1 B rise {A 1}}
  }
  nor3_1 {
    {Y 0 A fall {B 0 C 0}}
    {Y 1 B fall {A 0 C 0}}
  }
  mux2i_2 {
    {Y 0 A0 rise {A1 0 S 0}}
    {Y 0 A0 fall {A1 0 S 0}}
    {Y 0 A0 rise {A1 1 S 0}}
    {Y 0 A0 fall {A1 1 S 0}}
    {Y 1 A1 rise {A0 0 S 1}}
    {Y 1 A1 fall {A0 0 S 1}}
    {Y 1 A1 rise {A0 1 S 1}}
    {Y 1 A1 fall {A0 1 S 1}}
    {Y 2 S rise {A0 1 A1 0}}
    {Y 3 S rise {A0 0 A1 1}}
    {Y 3 S fall {A0 0 A1 1}}
  }
  a2bb2o_1 {
    {X 2 B1 fall {A1_N 1 A2_N 1 B2 1}}
  }
  ebufn_4 {
    {Z 1 TE_B fall {A 1}}
    {Z 2 TE_B rise {A 0}}
    {Z 2 TE_B rise {A 1}}
  }
}
set second_node_above 1.0
set second_node_margin 0.1
