// SHA-256 of a byte string, in lower-case hex.
#pragma once

#include <string>

namespace headtail {

std::string sha256_hex(const std::string& data);

}  // namespace headtail
