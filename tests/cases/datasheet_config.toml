# Test input: two rows in the form of a sign-off configuration
[[spec]]
name   = "supply_current"
figure = "supply.idd_on_ua"
max    = 24
unit   = "uA"
about  = "AVDD current"

[[spec]]
name    = "ok_unpowered"
figure  = "shift.ok_unpowered_v"
max     = 0.1
unit    = "V"
stretch = true
