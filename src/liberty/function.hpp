#pragma once
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace crossrun::liberty {

// A Liberty boolean expression (a pin's function, an ff's next_state, a when): names, 0 and 1,
// ! and a trailing ' for NOT, ^ for XOR, * & or a blank for AND, + and | for OR, and parentheses.
// Inversion binds first, then XOR, then AND, then OR.
class Function {
 public:
  Function() = default;
  static Function parse(const std::string& text);   // throws on a garbled expression

  // throws when a name has no level
  bool evaluate(const std::map<std::string, bool>& levels) const;
  std::set<std::string> names() const;
  const std::string& text() const { return text_; }
  bool empty() const { return nodes_.empty(); }

 private:
  struct Node {
    char op = 0;             // 'n' name, 'c' constant, '!', '^', '*', '+'
    std::string name;
    bool value = false;
    int left = -1, right = -1;
  };
  bool evaluate(int node, const std::map<std::string, bool>& levels) const;
  friend class FunctionParser;

  std::string text_;
  std::vector<Node> nodes_;
  int root_ = -1;
};

}  // namespace crossrun::liberty
