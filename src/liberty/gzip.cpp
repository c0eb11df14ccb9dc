// Gzipped Liberty files
#include <fstream>
#include <vector>

#include <zlib.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"

namespace omleak {

bool is_gzip_name(const fs::path& file) { return file.extension() == ".gz"; }

std::string read_liberty_text(const fs::path& file) {
  if (!is_gzip_name(file)) return read_text(file);
  const std::string name = file.string();
  std::ifstream in(file, std::ios::binary);
  if (!in || fs::is_directory(file)) fail_in(name, "cannot be read");

  // Inflate gzip members only (window bits 16 + 15), never raw text
  z_stream stream{};
  if (inflateInit2(&stream, 16 + MAX_WBITS) != Z_OK) fail_in(name, "zlib cannot start to inflate it");
  struct Release {
    z_stream& stream;
    ~Release() { inflateEnd(&stream); }
  } release{stream};

  std::vector<char> input(1 << 16);
  std::vector<char> output(1 << 18);
  std::string text;
  bool in_member = false;
  bool any_member = false;
  for (;;) {
    in.read(input.data(), static_cast<std::streamsize>(input.size()));
    std::streamsize got = in.gcount();
    if (got == 0) {
      if (in.bad()) fail_in(name, "cannot be read");
      break;
    }
    stream.next_in = reinterpret_cast<Bytef*>(input.data());
    stream.avail_in = static_cast<uInt>(got);

    // Inflate this block, starting the next member where one ends
    for (;;) {
      if (!in_member) {
        if (stream.avail_in == 0) break;
        if (any_member && stream.next_in[0] != 0x1f) fail_in(name, "holds data after the end of its gzip stream");
        in_member = true;
      }
      stream.next_out = reinterpret_cast<Bytef*>(output.data());
      stream.avail_out = static_cast<uInt>(output.size());
      int status = inflate(&stream, Z_NO_FLUSH);
      text.append(output.data(), output.size() - stream.avail_out);
      if (status == Z_STREAM_END) {
        in_member = false;
        any_member = true;
        inflateReset(&stream);
        continue;
      }
      if (status == Z_DATA_ERROR)
        fail_in(name, std::string("is not a valid gzip file: ") + (stream.msg ? stream.msg : "corrupt data"));
      if (status == Z_MEM_ERROR) fail_in(name, "zlib ran out of memory inflating it");
      if (status != Z_OK && status != Z_BUF_ERROR)
        fail_in(name, "zlib stopped inflating it with status " + std::to_string(status));

      // Read more input once this block is used up and no output is pending
      if (stream.avail_in == 0 && stream.avail_out != 0) break;
    }
  }

  if (!any_member && !in_member) fail_in(name, "is empty, not a gzip file");
  if (in_member) fail_in(name, "gzip stream ends early, so the file is truncated");
  return text;
}

}  // namespace omleak
