// project folders for the tests; their values are compiled into one generated file, so that the
// other test sources compile the same in any copy of the project
#pragma once

extern const char* const fl_test_source_dir;
extern const char* const fl_test_binary_dir;
