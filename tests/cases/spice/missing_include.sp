* includes a file that does not exist
.include spice_test_file_that_does_not_exist.inc
R1 a 0 1k
V1 a 0 1
.end
