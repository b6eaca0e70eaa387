# cells that CI scales and proves at the scaled corners, a single stage, a series stack, two stages and the
# largest cell; CI holds every other cell there by its full proof and committed sample
set ci_sample {inv_1 nor3_1 buf_8 fa_1}
