* BIAS
* The single channel's reference input and distribution, as the top level has them, with VSSR
* on the bench's ground and one output feeding the channel.
.include ../circuits/reference_input.sp
.include ../circuits/distribution.sp
Xreference iref copy vdda 0 reference_input
Xdistribution copy bias open1 open2 open3 open4 open5 open6 open7 open8 open9 open10 open11
+ open12 open13 open14 open15 open16 open17 vdda 0 distribution
