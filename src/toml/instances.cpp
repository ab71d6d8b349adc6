// toml11's templates, instantiated once for the whole tool. Every other file sees them as
// extern templates (TOML11_COMPILE_SOURCES, set in CMakeLists.txt), so it no longer compiles the
// parser and the value class itself: that took about half of the compile time of each of the six
// files that read TOML. The list follows the extern declarations of toml11 4.4 for type_config,
// the only configuration the tool uses; a template left out here fails at link time.
#ifndef TOML11_COMPILE_SOURCES
#error "TOML11_COMPILE_SOURCES must be set for the whole tool"
#endif

#include <toml.hpp>
#include <toml11/impl/color_impl.hpp>
#include <toml11/impl/comments_impl.hpp>
#include <toml11/impl/datetime_impl.hpp>
#include <toml11/impl/error_info_impl.hpp>
#include <toml11/impl/format_impl.hpp>
#include <toml11/impl/literal_impl.hpp>
#include <toml11/impl/location_impl.hpp>
#include <toml11/impl/region_impl.hpp>
#include <toml11/impl/scanner_impl.hpp>
#include <toml11/impl/source_location_impl.hpp>
#include <toml11/impl/syntax_impl.hpp>
#include <toml11/impl/value_t_impl.hpp>

static_assert(TOML11_VERSION_MAJOR == 4, "the instantiations below follow toml11 4's declarations");

namespace toml {
template class basic_value<type_config>;
namespace detail {
template class context<type_config>;
template bool skip_whitespace<type_config>(location &, const context<type_config> &);
template bool skip_empty_lines<type_config>(location &, const context<type_config> &);
template void skip_comment_block<type_config>(location &, const context<type_config> &);
template void skip_empty_or_comment_lines<type_config>(location &, const context<type_config> &);
template void skip_string_like<type_config>(location &, const context<type_config> &);
template void skip_array_like<type_config>(location &, const context<type_config> &);
template void skip_inline_table_like<type_config>(location &, const context<type_config> &);
template void skip_value<type_config>(location &, const context<type_config> &);
template void skip_key_value_pair<type_config>(location &, const context<type_config> &);
template void skip_until_next_table<type_config>(location &, const context<type_config> &);
}  // namespace detail
template result<basic_value<type_config>, std::vector<error_info>> try_parse<type_config>(std::string, spec);
template result<basic_value<type_config>, std::vector<error_info>> try_parse<type_config>(std::istream &, std::string,
                                                                                        spec);
template result<basic_value<type_config>, std::vector<error_info>> try_parse_str<type_config>(std::string, spec,
                                                                                            cxx::source_location);
template basic_value<type_config> parse<type_config>(std::string, spec);
template basic_value<type_config> parse<type_config>(std::istream &, std::string, spec);
template basic_value<type_config> parse_str<type_config>(std::string, spec, cxx::source_location);
}  // namespace toml
