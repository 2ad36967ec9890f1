# abstract of one drawn core for placement: pins on their labelled metal, the rest as obstruction
gds read build/gds/$env(CELL).gds
load $env(CELL)
select top cell
lef write build/lef/$env(CELL).lef -hide
quit -noprompt
