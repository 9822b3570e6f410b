.param mm=0
