// Liberty function tests
#include <gtest/gtest.h>

#include "netlist/netlist.h"
#include "util/error.h"

using namespace omleak;

namespace {

bool eval(const std::string& text, bool a, bool b, bool c = false) {
  return BoolExpr::parse(text).eval({{"A", a}, {"B", b}, {"C", c}});
}

// Truth table over A and B as four characters: 00 01 10 11
std::string table(const std::string& text) {
  std::string bits;
  for (int index = 0; index < 4; ++index) bits += eval(text, index & 2, index & 1) ? '1' : '0';
  return bits;
}

}  // namespace

TEST(NetlistFunction, Negation) {
  EXPECT_EQ(table("!A"), "1100");
  EXPECT_EQ(table("A'"), "1100");
  EXPECT_EQ(table("!B"), "1010");
  EXPECT_EQ(table("B'"), "1010");
  EXPECT_EQ(table("!!A"), "0011");
  EXPECT_EQ(table("A''"), "0011");
  EXPECT_EQ(table("(A&B)'"), "1110");
}

TEST(NetlistFunction, AndInEveryForm) {
  for (const char* text : {"A&B", "A*B", "A B", "(A)(B)"}) EXPECT_EQ(table(text), "0001") << text;
}

TEST(NetlistFunction, AndWithUnequalOperandsInBothOrders) {
  EXPECT_EQ(table("A&!B"), "0010");
  EXPECT_EQ(table("!A&B"), "0100");
  EXPECT_EQ(table("A*B'"), "0010");
  EXPECT_EQ(table("A'*B"), "0100");
  EXPECT_EQ(table("A !B"), "0010");
  EXPECT_EQ(table("!A B"), "0100");
}

TEST(NetlistFunction, OrInEveryForm) {
  EXPECT_EQ(table("A|B"), "0111");
  EXPECT_EQ(table("A+B"), "0111");
  EXPECT_EQ(table("A|!B"), "1011");
  EXPECT_EQ(table("!A|B"), "1101");
  EXPECT_EQ(table("A+B'"), "1011");
  EXPECT_EQ(table("A'+B"), "1101");
}

TEST(NetlistFunction, Xor) {
  EXPECT_EQ(table("A^B"), "0110");
  EXPECT_EQ(table("B^A"), "0110");
  EXPECT_EQ(table("!(A^B)"), "1001");
  EXPECT_EQ(table("A^!B"), "1001");
  EXPECT_EQ(table("!A^B"), "1001");
}

TEST(NetlistFunction, Constants) {
  EXPECT_EQ(table("0"), "0000");
  EXPECT_EQ(table("1"), "1111");
  EXPECT_EQ(table("A&1"), "0011");
  EXPECT_EQ(table("A|0"), "0011");
  EXPECT_EQ(table("B|1"), "1111");
  EXPECT_EQ(table("!0"), "1111");
}

TEST(NetlistFunction, Precedence) {
  // Not binds tighter than and
  EXPECT_EQ(table("!A&B"), "0100");
  EXPECT_NE(table("!A&B"), table("!(A&B)"));

  // And binds tighter than or, on either side
  for (int index = 0; index < 8; ++index) {
    bool a = index & 4, b = index & 2, c = index & 1;
    EXPECT_EQ(eval("A|B&C", a, b, c), a || (b && c)) << index;
    EXPECT_EQ(eval("A&B|C", a, b, c), (a && b) || c) << index;
    EXPECT_EQ(eval("A+B C", a, b, c), a || (b && c)) << index;
    EXPECT_EQ(eval("A B+C", a, b, c), (a && b) || c) << index;

    // Xor binds tighter than and and than or
    EXPECT_EQ(eval("A&B^C", a, b, c), a && (b != c)) << index;
    EXPECT_EQ(eval("A^B&C", a, b, c), (a != b) && c) << index;
    EXPECT_EQ(eval("A|B^C", a, b, c), a || (b != c)) << index;
    EXPECT_EQ(eval("A^B|C", a, b, c), (a != b) || c) << index;

    // Parentheses override
    EXPECT_EQ(eval("(A|B)&C", a, b, c), (a || b) && c) << index;
  }
}

TEST(NetlistFunction, LibraryFunctions) {
  BoolExpr nand4 = BoolExpr::parse("!(A&B&C&D)");
  EXPECT_FALSE(nand4.eval({{"A", true}, {"B", true}, {"C", true}, {"D", true}}));
  EXPECT_TRUE(nand4.eval({{"A", true}, {"B", true}, {"C", true}, {"D", false}}));
  EXPECT_TRUE(nand4.eval({{"A", false}, {"B", true}, {"C", true}, {"D", true}}));
  EXPECT_EQ(nand4.variables(), (std::vector<std::string>{"A", "B", "C", "D"}));

  BoolExpr mux = BoolExpr::parse("(A0&!S)|(A1&S)");
  EXPECT_TRUE(mux.eval({{"A0", true}, {"A1", false}, {"S", false}}));
  EXPECT_FALSE(mux.eval({{"A0", true}, {"A1", false}, {"S", true}}));
  EXPECT_TRUE(mux.eval({{"A0", false}, {"A1", true}, {"S", true}}));
  EXPECT_FALSE(mux.eval({{"A0", false}, {"A1", true}, {"S", false}}));
  EXPECT_EQ(mux.variables(), (std::vector<std::string>{"A0", "A1", "S"}));
}

TEST(NetlistFunction, SpacesAreIgnored) {
  EXPECT_EQ(table("  ! ( A & B ) "), "1110");
  EXPECT_EQ(table("A ^ B"), "0110");
}

TEST(NetlistFunction, GarbledTextThrows) {
  struct Garbled {
    const char* text;
    const char* position;
  };
  for (Garbled garbled : {Garbled{"A&", "position 3"}, Garbled{"(A", "position 3"}, Garbled{"A$B", "position 2"},
                          Garbled{"A|", "position 3"}, Garbled{"A)", "position 2"}, Garbled{"!", "position 2"},
                          Garbled{"A^^B", "position 3"}, Garbled{"2A", "position 1"}, Garbled{"A&&B", "position 3"},
                          Garbled{"10", "position 1"}}) {
    SCOPED_TRACE(garbled.text);
    try {
      BoolExpr::parse(garbled.text);
      ADD_FAILURE() << "no Error was thrown";
    } catch (const Error& error) {
      std::string message = error.what();
      EXPECT_NE(message.find(std::string("\"") + garbled.text + "\""), std::string::npos) << message;
      EXPECT_NE(message.find(garbled.position), std::string::npos) << message;
    }
  }
  EXPECT_THROW(BoolExpr::parse(""), Error);
  EXPECT_THROW(BoolExpr::parse("   "), Error);
}

TEST(NetlistFunction, UnknownVariableThrows) {
  BoolExpr function = BoolExpr::parse("A&B");
  EXPECT_THROW(function.eval({{"A", true}}), Error);
  EXPECT_THROW(function.eval({{"B", true}, {"C", true}}), Error);
}
