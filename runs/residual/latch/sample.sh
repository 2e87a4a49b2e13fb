#!/bin/bash
# usage: sample.sh CELL CORNER SEED DECK FOLDER (seed 0 for no mismatch)
set -e
cell=$(readlink -f $1); corner=$2; seed=$3; deck=$(readlink -f $4); folder=$5
root=$(readlink -f $(dirname $0)/../../..)
models=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  tt) mos=tt; passive=typ; temp=27; vdd=1.2 ;;
  ss_cold) mos=ss; passive=bcs; temp=-40; vdd=1.08 ;;
  ff_hot) mos=ff; passive=bcs; temp=105; vdd=1.32 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
suffix=""
[ "$seed" != 0 ] && suffix=_mismatch

mkdir -p $folder
cp $root/build/spice/.spiceinit $folder/
{
  echo "* $(basename $deck) at $corner, seed $seed"
  echo ".lib $models/cornerMOSlv.lib mos_$mos$suffix"
  echo ".lib $models/cornerRES.lib res_$passive$suffix"
  echo ".lib $models/cornerCAP.lib cap_$passive$suffix"
  [ "$seed" != 0 ] && echo ".option seed=$seed"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".include $root/build/corners/stdcells.spice"
  echo ".include $root/cells/bias.sp"
  echo ".include $root/cells/rarray.sp"
  echo ".include $cell"
  sed 1d $deck
} > $folder/run.sp
