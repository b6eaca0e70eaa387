set seeds {proof 1301 study 1302}
