set seeds {proof 1301 study 1302 check 2602}
