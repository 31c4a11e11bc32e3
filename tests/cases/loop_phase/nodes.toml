cell = "cell"

[[node]]
name = "a"
follows = ["c"]
current = "ib"
routing_max_f = 10e-15

[[node]]
name = "b"
follows = ["a"]
current = "2 * ib"
routing_max_f = 10e-15
