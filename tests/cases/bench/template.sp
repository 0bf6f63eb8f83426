stand-in bench deck
* say Doing analysis at TEMP = @CELSIUS@ and TNOM = 27.000000
* say current_@NAME@ = 1.5000000e-12
* say last line of @NAME@
* exit @STATUS@
.control
set num_threads=1
set rndseed=1
.endc
.end
