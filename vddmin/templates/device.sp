* @LABEL@
vidvg_@TAG@ @DRAIN@ idvg_@TAG@ 0
xidvg_@TAG@ idvg_@TAG@ @SWEEP@ 0 0 sky130_fd_pr__@MODEL@ w=@W@ l=@L@ @JUNCTION@
von_@TAG@ @SWEEP@ on_@TAG@ 0
xon_@TAG@ on_@TAG@ @SWEEP@ 0 0 sky130_fd_pr__@MODEL@ w=@W@ l=@L@ @JUNCTION@
voff_@TAG@ @SWEEP@ off_@TAG@ 0
xoff_@TAG@ off_@TAG@ 0 0 0 sky130_fd_pr__@MODEL@ w=@W@ l=@L@ @JUNCTION@
