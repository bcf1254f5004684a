gds read hestoa_core.gds
load hestoa_core
select top cell
port makeall
lef write hestoa_core.lef -hide
quit -noprompt
