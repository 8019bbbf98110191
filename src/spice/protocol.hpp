#pragma once

#include <optional>

#include <nlohmann/json.hpp>

namespace fl::spice {

// one message: a 4-byte little-endian length, then the value as MessagePack
void write_message(int fd, const nlohmann::json& message);

// nullopt on end of file before a message starts; throws on a cut or garbled message
std::optional<nlohmann::json> read_message(int fd);

}  // namespace fl::spice
