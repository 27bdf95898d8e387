# no sizes yet

