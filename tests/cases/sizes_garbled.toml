[ring]
wn = 6.0
wp = = 6.0
l = 0.13
