.include loop_b.inc
