* no global models
