# A specification table that holds the bandwidth row only
kind = "analog"

[[spec]]
name = "bandwidth"
figure = "acl.bw_mhz"
min = 40
unit = "MHz"
