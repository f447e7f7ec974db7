# kit file that names another kit
name = "other"
pdk = "$PDK_ROOT/sky130A"
supply = 1.8
grid = 0.005
