// Liberty function evaluation
#pragma once

#include <map>
#include <string>

namespace jetrim::liberty {

// Evaluate a Liberty function such as "(!A) | (!B)" with each pin at a
// level of 0 or 1. It takes ! and ' for not, ^ for exclusive or, & * and a
// space for and, | and + for or, 0, 1 and parentheses, with that order of
// precedence. An unknown pin, an unknown character or a dangling operator
// fails with one line naming the function.
int evaluate_function(const std::string& function, const std::map<std::string, int>& levels);

}  // namespace jetrim::liberty
