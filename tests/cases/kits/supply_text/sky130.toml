# kit file whose supply is text
name = "sky130"
pdk = "$PDK_ROOT/sky130A"
supply = "1.8 V"
grid = 0.005
