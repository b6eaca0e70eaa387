.include loop_a.inc
