* Corner header of a run that wrote no log
.include 7nm_SS.pm
