decimals and quotients either side of the 1e-4 match, against a ratio of 4.4 and counts of 44 and 10
vinside inside 0 4.4004 $ typed
voutside outside 0 4.4005
vvolts volts 0 4.4V $ typed
vexponent exponent 0 0.44e1 $ typed
vmicro micro 0 4.4u
vquotient quotient 0 {44004 / 10000} $ typed
vpast past 0 {44005 / 10000}
.end
