#include "spice/protocol.hpp"

#include <cerrno>
#include <cstdint>
#include <cstring>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

namespace fl::spice {

namespace {

constexpr std::uint32_t kLargestMessage = 1u << 30;

void write_all(int fd, const std::uint8_t* data, std::size_t size) {
  while (size > 0) {
    ssize_t written = ::write(fd, data, size);
    if (written < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("pipe write failed: ") + std::strerror(errno));
    }
    data += written;
    size -= static_cast<std::size_t>(written);
  }
}

// bytes read before end of file
std::size_t read_all(int fd, std::uint8_t* data, std::size_t size) {
  std::size_t done = 0;
  while (done < size) {
    ssize_t got = ::read(fd, data + done, size - done);
    if (got < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("pipe read failed: ") + std::strerror(errno));
    }
    if (got == 0) break;
    done += static_cast<std::size_t>(got);
  }
  return done;
}

}  // namespace

void write_message(int fd, const nlohmann::json& message) {
  std::vector<std::uint8_t> body = nlohmann::json::to_msgpack(message);
  if (body.size() > kLargestMessage) throw std::runtime_error("message of " + std::to_string(body.size()) + " bytes is too large");

  auto size = static_cast<std::uint32_t>(body.size());
  std::vector<std::uint8_t> frame(4 + body.size());
  for (int i = 0; i < 4; ++i) frame[i] = static_cast<std::uint8_t>(size >> (8 * i));
  std::memcpy(frame.data() + 4, body.data(), body.size());
  write_all(fd, frame.data(), frame.size());
}

std::optional<nlohmann::json> read_message(int fd) {
  std::uint8_t header[4];
  std::size_t got = read_all(fd, header, 4);
  if (got == 0) return std::nullopt;
  if (got < 4) throw std::runtime_error("pipe closed inside a message header");

  std::uint32_t size = 0;
  for (int i = 0; i < 4; ++i) size |= static_cast<std::uint32_t>(header[i]) << (8 * i);
  if (size > kLargestMessage) throw std::runtime_error("message length " + std::to_string(size) + " is too large");

  std::vector<std::uint8_t> body(size);
  if (read_all(fd, body.data(), size) < size) throw std::runtime_error("pipe closed inside a message");
  try {
    return nlohmann::json::from_msgpack(body);
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(std::string("garbled message on the pipe: ") + error.what());
  }
}

}  // namespace fl::spice
