// Liberty function evaluation

#include "liberty/function.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <map>
#include <string>

using namespace jetrim;
using liberty::evaluate_function;

namespace {

// The function's output for each vector of A and B, bit 0 for A
std::string table_of(const std::string& function) {
    std::string table;
    for (int k = 0; k < 4; ++k)
        table += std::to_string(evaluate_function(function, {{"A", k & 1}, {"B", (k >> 1) & 1}}));
    std::cout << function << ": " << table << "\n";
    return table;
}

}  // namespace

TEST(LibertyFunction, WrittenFormsOfTheSixCells) {
    EXPECT_EQ(table_of("(!A)"), "1010");
    EXPECT_EQ(table_of("(A)"), "0101");
    EXPECT_EQ(table_of("(!A) | (!B)"), "1110");
    EXPECT_EQ(table_of("(!A&B) | (A&!B)"), "0110");
}

TEST(LibertyFunction, EveryOperatorSpelling) {
    EXPECT_EQ(table_of("A'"), "1010");
    EXPECT_EQ(table_of("(A B)'"), "1110");
    EXPECT_EQ(table_of("A*B"), "0001");
    EXPECT_EQ(table_of("A & B"), "0001");
    EXPECT_EQ(table_of("A+B"), "0111");
    EXPECT_EQ(table_of("A ^ B"), "0110");
    EXPECT_EQ(table_of("!!A"), "0101");
    EXPECT_EQ(table_of("A | 0"), "0101");
    EXPECT_EQ(table_of("A & 1"), "0101");
}

TEST(LibertyFunction, PrecedenceOfNotXorAndOr) {
    // And binds tighter than or, exclusive or tighter than and, not tightest
    EXPECT_EQ(table_of("A | B & 0"), "0101");
    EXPECT_EQ(table_of("(A | B) & 0"), "0000");
    EXPECT_EQ(table_of("A ^ B & 1"), "0110");
    EXPECT_EQ(table_of("0 & A ^ 1"), "0000");
    EXPECT_EQ(table_of("!A & B"), "0010");
    EXPECT_EQ(table_of("!(A & B)"), "1110");
}

TEST(LibertyFunction, BadFunctionsFail) {
    std::map<std::string, int> levels{{"A", 1}, {"B", 0}};
    expect_error([&] { evaluate_function("(!C)", levels); }, {"function \"(!C)\"", "pin C is not an input"});
    expect_error([&] { evaluate_function("A &", levels); }, {"function \"A &\"", "lacks its operand"});
    expect_error([&] { evaluate_function("(A | B", levels); }, {"function \"(A | B\"", "not closed"});
    expect_error([&] { evaluate_function("A | B)", levels); }, {"unexpected ')' at character 6"});
    expect_error([&] { evaluate_function("A # B", levels); }, {"unexpected '#' at character 3"});
    expect_error([&] { evaluate_function(" ", levels); }, {"empty"});
    std::cout << "an unknown pin, a dangling operator, an open or stray parenthesis, a stray character and an "
                 "empty function fail\n";
}
