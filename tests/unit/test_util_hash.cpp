// Input fingerprints
#include <gtest/gtest.h>

#include <iostream>

#include "util/hash.h"

using namespace omleak;

TEST(Fingerprint, HashesFramedTexts) {
  std::cout << "hash framed texts with FNV-1a\n";
  EXPECT_EQ(Fingerprint().hex(), "cbf29ce484222325");

  // FNV-1a of "3:abc"
  Fingerprint abc;
  abc.add("abc");
  EXPECT_EQ(abc.hex(), "2d9cb40a4a379d78");

  // The length prefix keeps two lists with the same join apart
  Fingerprint joined, split;
  joined.add("ab");
  split.add("a");
  split.add("b");
  EXPECT_NE(joined.hex(), split.hex());
  Fingerprint copy = split;
  copy.add("c");
  EXPECT_NE(copy.hex(), split.hex());
}
