# one corner of corners.txt as .lib, .temp and .param lines
$1 == name {
    print "* corner " name
    print ".lib " lib "/cornerMOSlv.lib mos_" $2
    print ".lib " lib "/cornerRES.lib res_" $3
    print ".lib " lib "/cornerCAP.lib cap_" $4
    print ".temp " $6
    print ".param vdd=" $5
}
