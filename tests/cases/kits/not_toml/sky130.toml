# kit file with a broken line
name = "sky130
supply = 1.8
