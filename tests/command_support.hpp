// running a shell command from a test and keeping what it printed
#pragma once

#include <array>
#include <cstdio>
#include <string>

namespace fl::test {

struct Outcome {
  int status = 0;
  std::string output;
};

inline Outcome run_command(const std::string& command) {
  Outcome outcome;
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) {
    outcome.status = -1;
    return outcome;
  }
  std::array<char, 4096> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe)) outcome.output += buffer.data();
  outcome.status = pclose(pipe);
  return outcome;
}

}  // namespace fl::test
