* bench with a field left unfilled
V1 a 0 @A@
R1 a 0 @B@
.end
