# A table of trimmed codes for the tests: two corners and an untrimmable point.

[[point]]
corner = "tt"
vdd = 1.8
fcode = 90
qcode = 2
ends = [[1337800.0, 1812000.0], [1610000.0, 2176000.0], [1960000.0, 2650000.0], [2054000.0, 2776300.0]]

[[point]]
corner = "ss_cold"
vdd = 1.62
fcode = 50
qcode = 4
ends = [[1411500.0, 1905000.0], "none", [2060000.0, 2780000.0], [2150000.0, 2905500.0]]

[[point]]
corner = "ss_cold"
vdd = 1.55
untrimmable = "native Q 3.9 at fcode 50 is below 4"
ends = [[1438600.0, 1940000.0], [1700000.0, 2290000.0], [2050000.0, 2760000.0], [2140000.0, 2894100.0]]
