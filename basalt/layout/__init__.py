CELLS = ("stup_bias",)
