// Gzipped test cases
#pragma once

#include <filesystem>
#include <string>

#include <zlib.h>

#include "util/error.h"

// Write a text case as one gzip member
inline std::filesystem::path write_gzip(const std::string& text, const std::filesystem::path& file) {
  gzFile out = gzopen(file.string().c_str(), "wb");
  if (!out) throw omleak::Error(file.string() + ": cannot be written");
  int written = gzwrite(out, text.data(), static_cast<unsigned>(text.size()));
  if (gzclose(out) != Z_OK || written != static_cast<int>(text.size()))
    throw omleak::Error(file.string() + ": gzip write failed");
  return file;
}
