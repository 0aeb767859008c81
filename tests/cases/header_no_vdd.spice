* header without a supply
.temp 27
.param other=1
