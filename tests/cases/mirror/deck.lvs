# the drawn layers of the kit's LVS deck that the mirror check reads
nwell       = polygons(64 , 20 )
diff        = input(65 , 20 )
tap         = polygons(65 , 44 )
poly        = input(66 , 20 )
licon       = polygons(66 , 44 )
li          = input(67 , 20 )
mcon        = polygons(67 , 44 )
met1        = input(68 , 20 )
via1        = polygons(68 , 44 )
met2        = input(69 , 20 )
via2        = polygons(69 , 44 )
met3        = input(70 , 20 )
capm        = polygons(89 , 44 )
via3        = polygons(70 , 44 )
met4        = input(71 , 20 )
