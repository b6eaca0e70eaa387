.param deep_scale=1
