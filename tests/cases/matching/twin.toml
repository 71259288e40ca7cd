# Matching description of the twin that tests/test_matching.py draws. A twin names its metal and its two halves,
# by the labels of their nets on that metal (nets) or by a point on each (points); tolerance, the largest length
# difference in µm, is one database grid step if left out.
[[twin]]
name = "lo"
layer = "Metal3"
nets = ["TP", "TN"]
