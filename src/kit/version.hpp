// jetrim version
#pragma once

namespace jetrim {

// The commit jetrim was built from, as git's short hash, with "-modified"
// when the tree held changes, or "unknown" when git could not tell.
const char* version();

}  // namespace jetrim
