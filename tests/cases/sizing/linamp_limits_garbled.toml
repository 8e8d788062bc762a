# A specification table whose bandwidth row has a word for its limit
kind = "analog"

[[spec]]
name = "bandwidth"
figure = "acl.bw_mhz"
min = forty
unit = "MHz"
