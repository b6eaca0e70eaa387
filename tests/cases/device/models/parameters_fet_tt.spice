* no parameters
