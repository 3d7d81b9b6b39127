set cell $env(CELL)
gds readonly true
gds read ../gds/$cell.gds
load $cell
select top cell
port avdd use power
port avss use ground
lef write $cell.lef -hide
quit -noprompt
